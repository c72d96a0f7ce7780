* Amplitude and phase balance of a differential output
.control
* check both outputs
let balance_outp_points = 0
let balance_outp_points = length(balance_outp)
let balance_outn_points = 0
let balance_outn_points = length(balance_outn)
let balance_ratio = 0*real(frequency) + 1
if balance_outp_points eq 0 or balance_outn_points eq 0
  echo "no figure: balance: an output vector is missing"
  set meas_error
else
  if vecmin(mag(balance_outp)) le 0 or vecmin(mag(balance_outn)) le 0
    echo "no figure: balance: an output carries no signal"
    set meas_error
  else
    let balance_ratio = -balance_outp/balance_outn
  end
end

* compare outp with the inverted outn
* ph() returns radians in (-pi, pi], so the phase error is already wrapped.
let balance_amp_db = db(balance_ratio)
let balance_phase_deg = 180/pi*ph(balance_ratio)
let band_sign = 1
let band_value = abs(balance_amp_db)
.endc
.include band.ctl
.control
let balance_amp_error_db = band_result
let band_value = abs(balance_phase_deg)
.endc
.include band.ctl
.control
let balance_phase_error_deg = band_result
.endc
