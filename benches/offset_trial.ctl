* One strobe at INP = TAP + trial_diff from the precharged state: sets trial_high and trial_actual
let trial_high = -1
let bb_level = tap_level + trial_diff
alter vbb dc = $&bb_level
tran 100p $&t_read
let trial_actual = v(inp)[0] - v(tap)[0]
let trial_high = v(out)[length(v(out)) - 1] gt out_threshold
destroy all

* a transient that stopped leaves trial_high at -1
if trial_high lt 0
  echo offset: no decision read at INP - TAP = $&trial_diff
  quit 1
end
