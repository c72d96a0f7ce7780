* Two-tone IIP3 from a transient
.control
* check the window
let twotone_beats = (twotone_to - twotone_from)*(twotone_f2 - twotone_f1)
let twotone_periods = (twotone_to - twotone_from)*twotone_f1
if twotone_f2 le twotone_f1 or twotone_f1 le 0
  echo "no figure: twotone: the tones must be ordered and above zero"
  set meas_error
  let twotone_beats = 0
end
if abs(twotone_beats - floor(twotone_beats + 0.5)) gt 1e-3 or twotone_beats lt 1 or abs(twotone_periods - floor(twotone_periods + 0.5)) gt 1e-3
  echo "no figure: twotone: the window must hold whole periods of both tones and their spacing"
  set meas_error
end
if twotone_from lt vecmin(time) or twotone_to gt vecmax(time)
  echo "no figure: twotone: the window lies outside the run"
  set meas_error
end

* correlate the output with each tone and each third-order product
let twotone_freqs = vector(4)
let twotone_freqs[0] = twotone_f1
let twotone_freqs[1] = twotone_f2
let twotone_freqs[2] = 2*twotone_f1 - twotone_f2
let twotone_freqs[3] = 2*twotone_f2 - twotone_f1
let twotone_amps = vector(4)
let twotone_index = 0
while twotone_index lt 4
  let twotone_omega = 2*pi*twotone_freqs[twotone_index]
  let twotone_c = twotone_out*cos(twotone_omega*time)
  let twotone_s = twotone_out*sin(twotone_omega*time)
  * start from a sentinel, since a failed meas keeps the old value
  let twotone_ci = 1e30
  let twotone_si = 1e30
  meas tran twotone_ci integ twotone_c from=$&twotone_from to=$&twotone_to
  meas tran twotone_si integ twotone_s from=$&twotone_from to=$&twotone_to
  if twotone_ci eq 1e30 or twotone_si eq 1e30
    echo "no figure: twotone: a correlation failed"
    set meas_error
  end
  let twotone_amps[twotone_index] = 2*sqrt(twotone_ci^2 + twotone_si^2)/(twotone_to - twotone_from)
  let twotone_index = twotone_index + 1
end

* refer the worse product to the input
if twotone_amps[0] le 0 or twotone_amps[1] le 0 or twotone_amps[2] le 0 or twotone_amps[3] le 0
  echo "no figure: twotone: a tone or a product is missing from the output"
  set meas_error
  let twotone_amps = vector(4) + 1
end
let twotone_p1_db = 10*log10(twotone_amps[0]*twotone_amps[1])
let twotone_im3_low_db = 20*log10(twotone_amps[2])
let twotone_im3_high_db = 20*log10(twotone_amps[3])
let twotone_p3_db = twotone_im3_low_db
if twotone_im3_high_db gt twotone_im3_low_db
  let twotone_p3_db = twotone_im3_high_db
end
let twotone_im3_dbc = twotone_p3_db - twotone_p1_db
let twotone_iip3_dbm = twotone_pin_dbm + (twotone_p1_db - twotone_p3_db)/2
.endc
