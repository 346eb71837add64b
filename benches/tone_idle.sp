colqdac tone from idle: the tone started from the settled code-0 state, trim held from the start, no reset
.include tone_circuit.inc
.include ../build/codes/tone_idle_pwl.inc

.control
.include supply.ctl
* the reset trim; python3 -m colqdac.tone puts the searched trim here
let trim_code = 16
let trim_held = 1
.include trim.ctl
.include tone_run.ctl
.endc
