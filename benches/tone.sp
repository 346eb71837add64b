colqdac tone: 1.75 MHz, 600 mVpp at 64 MS/s, trim from the search, 256 recorded samples
.include tone_circuit.inc
.include ../build/codes/tone_pwl.inc

.control
.include supply.ctl
.include search.ctl
let trim_held = 0
.include trim.ctl
.include tone_run.ctl
.endc
