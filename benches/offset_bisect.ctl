* Trip point of INP - TAP by bisection over single strobes: sets tap_level, out_threshold and offset
let tap_level = 0
let out_threshold = 0
let trial_diff = 0
let trial_actual = 0
let trial_high = 0
let t_read = t_strobe + tsample / 2

* TAP and the logic threshold with the strobe low
op
let tap_level = v(tap)
let out_threshold = v(vdd) / 2
destroy all

* bracket of +-16 mV about TAP, which must decide both ways
let below = -16m
let above = 16m
let trial_diff = below
.include offset_trial.ctl
let below_actual = trial_actual
let below_high = trial_high
let trial_diff = above
.include offset_trial.ctl
let above_actual = trial_actual
let above_high = trial_high
if (below_high = 1) | (above_high = 0)
  echo offset: the trip point lies outside +-16 mV about TAP
  quit 1
end

* ten halvings leave 31 uV
repeat 10
  let trial_diff = (below + above) / 2
  .include offset_trial.ctl
  if trial_high = 1
    let above = trial_diff
    let above_actual = trial_actual
  else
    let below = trial_diff
    let below_actual = trial_actual
  end
end
let offset = (below_actual + above_actual) / 2
let offset_mv = 1000 * offset
let resolution_mv = 1000 * (above_actual - below_actual)
print offset_mv resolution_mv
