colqdac trim search: the core alone, time constant at code 64 with the load at every trim
.include core.inc

.control
.include supply.ctl
.include search.ctl
.endc
