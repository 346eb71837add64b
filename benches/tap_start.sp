colqdac tap_start: TAP after VREFH and VREFL step up from 0 V, thr_tap with its wire
* The calibration compares BB with TAP, so rst_n may rise only once TAP is within a small part of
* one trim step of its level. This deck gives the time that takes.
.param tramp=10n tstop=10u
.csparam tramp={tramp}
.csparam tstop={tstop}

* references from 0 V to their levels in tramp, each through its 10 Ohm source
Vvrefh vrefh_src 0 pwl(0 0 {tramp} {vrefh})
Rvrefh vrefh_src VREFH 10
Vvrefl vrefl_src 0 pwl(0 0 {tramp} {vrefl})
Rvrefl vrefl_src VREFL 10

* the product's tap and the wire to the comparator, as in colqdac.spice
Xtap VREFH VREFL TAP 0 thr_tap
Xwtap TAP 0 cparasitic c=20f

.control
set num_threads=1
.include tap_start.ctl
.endc
.end
