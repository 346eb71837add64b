colqdac tap: TAP of the threshold tap against its design value, references through their source impedance
* alpha is the design ratio of make tap-ratio, the default of thr_tap
.param alpha=0.5382

Vvrefh vrefh_src 0 {vrefh}
Rvrefh vrefh_src VREFH 10
Vvrefl vrefl_src 0 {vrefl}
Rvrefl vrefl_src VREFL 10
Xtap VREFH VREFL TAP 0 thr_tap

.csparam alpha={alpha}
.control
set num_threads=1
op
let design = v(vrefl_src) + alpha * (v(vrefh_src) - v(vrefl_src))
let tap_mv = 1000 * v(tap)
let error_mv = 1000 * (v(tap) - design)
print tap_mv error_mv
.endc
.end
