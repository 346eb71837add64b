* 3 reset (or idle) samples, 16 ramp, 32 warm-up and 256 recorded, one spare
tran 0.5n 4.85u 0 1n
let p_vdd = v(vdd_src) * i(vvdd)
let p_vrefh = v(vrefh_src) * i(vvrefh)
let p_vrefl = v(vrefl_src) * i(vvrefl)
wrdata tone_power.txt p_vdd p_vrefh p_vrefl
wrdata tone_bb.txt v(bb)
