* Calibration target: the time constant at code 64 with the load
* R_u * C_BB = 5.556 us with R_u / R_load = 22.22 gives 64.44 ns.
let tau_target = 64.44e-9
