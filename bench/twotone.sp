kobnc two-tone intermodulation
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice
.include twotone_source.spice

.include operating_point.ctl
.control
if $?meas_error
  echo "no figure: twotone: no run, see the errors above"
  quit
end
save v(outp) v(outn)

* post-distortion off
alterparam pd_off_level = 1
reset
* Set the tolerances after every reset, which drops them. Hold a 2 ps step with tight
* tolerances, because the products lie 70 to 110 dB below the tones.
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran 2p 50n 0 2p
.endc
.include twotone_window.ctl
.include measure/twotone.ctl
.control
* keep the figures as strings, since the next run starts a new plot
set iip3_off = "$&twotone_iip3_dbm"
set im3_off = "$&twotone_im3_dbc"

* post-distortion on at the held code
alterparam pd_off_level = 0
reset
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran 2p 50n 0 2p
.endc
.include twotone_window.ctl
.include measure/twotone.ctl
.control
* second-order products in both modes, from the same run
let twotone_common = (v(outp) + v(outn))/2
.endc
.include measure/twotone2.ctl
.control
let iip3_off_dbm = $iip3_off
let im3_off_dbc = $im3_off
let iip3_dbm = twotone_iip3_dbm
let im3_dbc = twotone_im3_dbc
let pd_gain_db = iip3_dbm - iip3_off_dbm

* report
if $?meas_error
  echo "no figure: twotone: no figures, see the errors above"
else
  echo "im3_off_dbc = $&im3_off_dbc"
  echo "im3_dbc = $&im3_dbc"
  echo "iip3_off_dbm = $&iip3_off_dbm"
  echo "iip3_dbm = $&iip3_dbm"
  echo "pd_gain_db = $&pd_gain_db"
  echo "iip2_sum_dbm = $&twotone2_iip2_sum_dbm"
  echo "iip2_diff_dbm = $&twotone2_iip2_diff_dbm"
  echo "iip2_dbm = $&twotone2_iip2_dbm"
  echo "im2_sum_dm_dbc = $&twotone2_sum_dbc"
  echo "im2_diff_dm_dbc = $&twotone2_diff_dbc"
  echo "im2_sum_cm_dbc = $&twotone2_sum_common_dbc"
  echo "im2_diff_cm_dbc = $&twotone2_diff_common_dbc"
end
.endc
.end
