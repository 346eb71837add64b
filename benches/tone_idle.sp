colqdac tone from idle: the tone started from the settled code-0 state, trim held from the start, no reset
.include tone_circuit.inc
.include ../build/codes/tone_idle_pwl.inc

.control
.include supply.ctl
.include search.ctl
let trim_held = 1
.include trim.ctl
.include tone_run.ctl
.endc
