* BB and the power of each source, for colqdac.spectrum
let p_vdd = v(vdd_src) * i(vvdd)
let p_vrefh = v(vrefh_src) * i(vvrefh)
let p_vrefl = v(vrefl_src) * i(vvrefl)
wrdata tone_power.txt p_vdd p_vrefh p_vrefl
wrdata tone_bb.txt v(bb)
