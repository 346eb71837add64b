colqdac model parameters: C_BB at code 64 for every trim, the searched trim, TAP and the reset level, on the core alone
* The core as core.inc builds it, with RST on a source so that cbb_reset can be closed
.include sources.inc
.include ../spice/colqdac.spice
Xtap VREFH VREFL TAP 0 thr_tap
Vstb stb_idle 0 0
Xcmp VDD 0 BB TAP stb_idle CMP strongarm
.nodeset v(cmp)=0 v(xcmp.outb)=1

* AC probe current into BB
Ibb 0 BB dc 0 ac 1

* code 64 to VREFH (bit 6 on), reset open
Vgp6 gp6 0 0
Vgp7 gp7 0 {vdd}
Vrst rst 0 0
Vct0 ct0 0 0
Vct1 ct1 0 0
Vct2 ct2 0 0
Vct3 ct3 0 0
Vct4 ct4 0 0
Xcore VDD 0 VREFH VREFL BB VDD VDD VDD VDD VDD VDD gp6 gp7 0 0 0 0 0 0 0 0
+ rst ct0 ct1 ct2 ct3 ct4 colqdac_core

.control
set num_threads=1
.include supply.ctl
echo "levels vdd $&@vvdd[dc] vrefh $&@vvrefh[dc] vrefl $&@vvrefl[dc] vcm $&@vvcm[dc]"

* the trim search of search.ctl, printing C_BB and G at code 64 for every trim
.include target.ctl
print tau_target
let trim_code = 0
let trim_error = 1
let trial = 0
while trial < 32
  let core_trim = trial
  .include core_trim.ctl
  ac lin 1 1meg 1meg
  let admittance = 1 / v(bb)
  let c_now = imag(admittance) / (2 * pi * 1e6)
  let g_now = real(admittance)
  let error_pct = 100 * (c_now / g_now / tau_target - 1)
  echo "trim $&trial c_bb $&c_now g $&g_now"
  echo "trial $&trial rc_error_pct $&error_pct"
  if abs(error_pct) < 100 * trim_error
    let trim_error = abs(error_pct) / 100
    let trim_code = trial
  end
  destroy all
  let trial = trial + 1
end
print trim_code

* searched trim, code 0, reset closed
let core_trim = trim_code
.include core_trim.ctl
alter vgp6 dc = $&logic_high
alter vrst dc = $&logic_high
op
let v_reset = v(bb)
let tap = v(tap)
print v_reset tap
rusage time
.endc
