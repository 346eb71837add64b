* Trim search on the replica: the trim code whose time constant at code 64, with the load,
* lies nearest 64.44 ns (R_u * C_BB = 5.556 us with R_u / R_load = 22.22).
let tau_target = 64.44e-9
let trim_code = 0
let trim_error = 1
let trial = 0
while trial < 32
  let replica_trim = trial
  .include replica_trim.ctl
  ac lin 1 1meg 1meg
  let admittance = 1 / v(s_bb)
  let tau = imag(admittance) / (2 * pi * 1e6) / real(admittance)
  let miss = abs(tau / tau_target - 1)
  if miss < trim_error
    let trim_error = miss
    let trim_code = trial
  end
  destroy all
  let trial = trial + 1
end
let search_error_pct = 100 * trim_error
print trim_code search_error_pct
