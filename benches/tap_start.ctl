* TAP's level, the time constant of its tail, and the time from the references' arrival
* (tramp) until TAP is within 1 mV of its level. Needs tramp and tstop, and a node tap.
* A 5 ns step limit keeps the interpolated crossings well under 0.1% of the time constant.
tran 5n $&tstop 0 5n

* a measure that fails leaves its figure at -1, which no level or time here can be
let tap_end = -1
let tap_check = -1
let t_10mv = -1
let t_1mv = -1

* the level is TAP at the end; TAP must have stopped moving by then, or every figure is wrong
let t_check = 0.8 * tstop
meas tran tap_end find v(tap) at=$&tstop
meas tran tap_check find v(tap) at=$&t_check
if tap_end le 0 or tap_check le 0
  echo "tap_start: no TAP level"
  quit 1
end
if abs(tap_end - tap_check) gt 10u
  echo "tap_start: TAP still moving at the end of the run: raise tstop"
  quit 1
end

* the tail is one exponential: its time constant from the crossings 10 mV and 1 mV below the level
let tap_10mv = tap_end - 10m
let tap_1mv = tap_end - 1m
meas tran t_10mv when v(tap)=$&tap_10mv rise=1
meas tran t_1mv when v(tap)=$&tap_1mv rise=1
if t_10mv le 0 or t_1mv le t_10mv
  echo "tap_start: TAP does not rise through its last 10 mV"
  quit 1
end
let tap_mv = 1000 * tap_end
let tau_us = 1e6 * (t_1mv - t_10mv) / 2.302585093
let settle_us = 1e6 * (t_1mv - tramp)
print tap_mv tau_us settle_us
