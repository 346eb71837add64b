tap_start measurement on a known RC: a 0.7 V step in 10 ns through an ideal divider
* TAP = 0.7 * rlo / (rup + rlo); the time constant is (rup || rlo) * ctap. The test sets the values.
.param rup=32.3k rlo=37.7k ctap=29p tramp=10n tstop=10u
.csparam tramp={tramp}
.csparam tstop={tstop}
Vref ref 0 pwl(0 0 {tramp} 0.7)
Rup ref tap {rup}
Rlo tap 0 {rlo}
Ctap tap 0 {ctap}
.control
.include tap_start.ctl
.endc
.end
