* Tone gain from a transient
.control
* check the window
let tone_periods = (tone_to - tone_from)*tone_freq
if abs(tone_periods - floor(tone_periods + 0.5)) gt 1e-3 or tone_periods lt 1
  echo "no figure: tone: the window must hold a whole number of periods"
  set meas_error
end
if tone_from lt vecmin(time) or tone_to gt vecmax(time)
  echo "no figure: tone: the window lies outside the run"
  set meas_error
end

* correlate both signals with the tone
let tone_omega = 2*pi*tone_freq
let tone_cos = cos(tone_omega*time)
let tone_sin = sin(tone_omega*time)
let tone_in_c = tone_in*tone_cos
let tone_in_s = tone_in*tone_sin
let tone_out_c = tone_out*tone_cos
let tone_out_s = tone_out*tone_sin
* start from a sentinel, since a failed meas keeps the old value
let tone_in_ci = 1e30
let tone_in_si = 1e30
let tone_out_ci = 1e30
let tone_out_si = 1e30
meas tran tone_in_ci integ tone_in_c from=$&tone_from to=$&tone_to
meas tran tone_in_si integ tone_in_s from=$&tone_from to=$&tone_to
meas tran tone_out_ci integ tone_out_c from=$&tone_from to=$&tone_to
meas tran tone_out_si integ tone_out_s from=$&tone_from to=$&tone_to

if tone_in_ci eq 1e30 or tone_in_si eq 1e30 or tone_out_ci eq 1e30 or tone_out_si eq 1e30
  echo "no figure: tone: a correlation failed"
  set meas_error
end

* compare the amplitudes
let tone_in_amp = sqrt(tone_in_ci^2 + tone_in_si^2)
let tone_out_amp = sqrt(tone_out_ci^2 + tone_out_si^2)
if tone_in_amp le 0
  echo "no figure: tone: no tone at the input"
  set meas_error
  let tone_in_amp = 1
end
let tone_gain_db = 20*log10(tone_out_amp/tone_in_amp)
.endc
