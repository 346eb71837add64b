* Strobes 1 mV below, above and below the trip point: decision times to OUT, TAP 8 samples after each, idle current
let t_end = t_third + 8 * tsample
let bb_level = tap_level + offset - 1m
alter vbb dc = $&bb_level
* 1 ns caps only the idle stretches; breakpoints and error control resolve the edges
tran 1n $&t_end

* the first strobe leaves OUT low whatever state the operating point gave it
let t_look = t_second - tsample / 2
meas tran rise_delay trig v(stb) val=$&out_threshold td=$&t_look rise=1 targ v(out) val=$&out_threshold td=$&t_look rise=1
let t_look = t_third - tsample / 2
meas tran fall_delay trig v(stb) val=$&out_threshold td=$&t_look rise=1 targ v(out) val=$&out_threshold td=$&t_look fall=1
let t_kick = t_second + 8 * tsample
meas tran tap_second find v(tap) at=$&t_second
meas tran tap_second_next find v(tap) at=$&t_kick
meas tran tap_third find v(tap) at=$&t_third
meas tran tap_third_next find v(tap) at=$&t_end
let t_idle = t_third + 4 * tsample
meas tran idle_current avg i(vvdd) from=$&t_idle to=$&t_end

let decide_ns = 1e9 * rise_delay
if fall_delay gt rise_delay
  let decide_ns = 1e9 * fall_delay
end
let kick_rise_mv = 1000 * (tap_second_next - tap_second)
let kick_fall_mv = 1000 * (tap_third_next - tap_third)
let kick_mv = abs(kick_rise_mv)
if abs(kick_fall_mv) gt kick_mv
  let kick_mv = abs(kick_fall_mv)
end
let idle_ua = -1e6 * idle_current
print decide_ns kick_mv kick_rise_mv kick_fall_mv idle_ua
destroy all
