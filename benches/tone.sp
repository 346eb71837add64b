colqdac tone: 1.75 MHz, 600 mVpp at 64 MS/s, trim at the pins, 256 recorded samples
.include tone_circuit.inc
.include ../build/codes/tone_pwl.inc

.control
.include supply.ctl
* the reset trim; python3 -m colqdac.tone puts the searched trim here
let trim_code = 16
let trim_held = 0
.include trim.ctl
.include tone_run.ctl
.endc
