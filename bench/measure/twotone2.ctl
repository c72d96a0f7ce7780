* Two-tone IIP2 from a transient
.control
* check the window
let twotone2_beats = (twotone_to - twotone_from)*(twotone_f2 - twotone_f1)
let twotone2_periods = (twotone_to - twotone_from)*twotone_f1
if twotone_f2 le twotone_f1 or twotone_f1 le 0
  echo "no figure: twotone2: the tones must be ordered and above zero"
  set meas_error
  let twotone2_beats = 0
end
if abs(twotone2_beats - floor(twotone2_beats + 0.5)) gt 1e-3 or twotone2_beats lt 1 or abs(twotone2_periods - floor(twotone2_periods + 0.5)) gt 1e-3
  echo "no figure: twotone2: the window must hold whole periods of both tones and their spacing"
  set meas_error
end
if twotone_from lt vecmin(time) or twotone_to gt vecmax(time)
  echo "no figure: twotone2: the window lies outside the run"
  set meas_error
end

* correlate both modes with each tone and each second-order product
let twotone2_freqs = vector(4)
let twotone2_freqs[0] = twotone_f1
let twotone2_freqs[1] = twotone_f2
let twotone2_freqs[2] = twotone_f1 + twotone_f2
let twotone2_freqs[3] = twotone_f2 - twotone_f1
let twotone2_amps = vector(4)
let twotone2_common_amps = vector(4)
let twotone2_index = 0
while twotone2_index lt 4
  let twotone2_omega = 2*pi*twotone2_freqs[twotone2_index]
  let twotone2_c = twotone_out*cos(twotone2_omega*time)
  let twotone2_s = twotone_out*sin(twotone2_omega*time)
  let twotone2_common_c = twotone_common*cos(twotone2_omega*time)
  let twotone2_common_s = twotone_common*sin(twotone2_omega*time)
  * start from a sentinel, since a failed meas keeps the old value
  let twotone2_ci = 1e30
  let twotone2_si = 1e30
  let twotone2_common_ci = 1e30
  let twotone2_common_si = 1e30
  meas tran twotone2_ci integ twotone2_c from=$&twotone_from to=$&twotone_to
  meas tran twotone2_si integ twotone2_s from=$&twotone_from to=$&twotone_to
  meas tran twotone2_common_ci integ twotone2_common_c from=$&twotone_from to=$&twotone_to
  meas tran twotone2_common_si integ twotone2_common_s from=$&twotone_from to=$&twotone_to
  if twotone2_ci eq 1e30 or twotone2_si eq 1e30 or twotone2_common_ci eq 1e30 or twotone2_common_si eq 1e30
    echo "no figure: twotone2: a correlation failed"
    set meas_error
  end
  let twotone2_amps[twotone2_index] = 2*sqrt(twotone2_ci^2 + twotone2_si^2)/(twotone_to - twotone_from)
  let twotone2_common_amps[twotone2_index] = 2*sqrt(twotone2_common_ci^2 + twotone2_common_si^2)/(twotone_to - twotone_from)
  let twotone2_index = twotone2_index + 1
end

* refer each product to the input
if vecmin(twotone2_amps) le 0 or twotone2_common_amps[2] le 0 or twotone2_common_amps[3] le 0
  echo "no figure: twotone2: a tone or a product is missing from the output"
  set meas_error
  let twotone2_amps = vector(4) + 1
  let twotone2_common_amps = vector(4) + 1
end
let twotone2_p1_db = 10*log10(twotone2_amps[0]*twotone2_amps[1])
let twotone2_sum_dbc = 20*log10(twotone2_amps[2]) - twotone2_p1_db
let twotone2_diff_dbc = 20*log10(twotone2_amps[3]) - twotone2_p1_db
let twotone2_sum_common_dbc = 20*log10(twotone2_common_amps[2]) - twotone2_p1_db
let twotone2_diff_common_dbc = 20*log10(twotone2_common_amps[3]) - twotone2_p1_db
let twotone2_iip2_sum_dbm = twotone_pin_dbm - twotone2_sum_dbc
let twotone2_iip2_diff_dbm = twotone_pin_dbm - twotone2_diff_dbc
let twotone2_iip2_dbm = twotone2_iip2_sum_dbm
if twotone2_iip2_diff_dbm lt twotone2_iip2_sum_dbm
  let twotone2_iip2_dbm = twotone2_iip2_diff_dbm
end
.endc
