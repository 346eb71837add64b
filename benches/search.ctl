* Trim search on the core alone: trim_code is the trim whose time constant at code 64,
* with the load, lies nearest the calibration target. Each trial's R*C error is echoed
* for the tone command's record.
.include target.ctl
let trim_code = 0
let trim_error = 1
let trial = 0
while trial < 32
  let core_trim = trial
  .include core_trim.ctl
  ac lin 1 1meg 1meg
  let admittance = 1 / v(bb)
  let tau = imag(admittance) / (2 * pi * 1e6) / real(admittance)
  let error_pct = 100 * (tau / tau_target - 1)
  echo "trial $&trial rc_error_pct $&error_pct"
  if abs(error_pct) < 100 * trim_error
    let trim_error = abs(error_pct) / 100
    let trim_code = trial
  end
  destroy all
  let trial = trial + 1
end
let search_error_pct = 100 * trim_error
print trim_code search_error_pct
