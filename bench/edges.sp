kobnc two-tone intermodulation at the band edges
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice
.include twotone_source.spice

.include operating_point.ctl
.control
if $?meas_error
  echo "no figure: edges: no run, see the errors above"
  quit
end
save v(outp) v(outn)

* low edge, post-distortion off
* A 10 ps step holds IM3 within 0.1 dB of a 5 ps step at these tones.
set edge_tone1 = 0.4e9
set edge_tone2 = 0.5e9
set edge_step = 10p
alterparam tone1_freq = $edge_tone1
alterparam tone2_freq = $edge_tone2
alterparam pd_off_level = 1
reset
* Set the tolerances after every reset, which drops them. They must be tight, because the
* products lie 70 to 110 dB below the tones.
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran $edge_step 50n 0 $edge_step
.endc
.include edges_window.ctl
.include measure/twotone.ctl
.control
* keep the figures as strings, since the next run starts a new plot
set iip3_low_off = "$&twotone_iip3_dbm"

* low edge, post-distortion on at the held code
alterparam pd_off_level = 0
reset
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran $edge_step 50n 0 $edge_step
.endc
.include edges_window.ctl
.include measure/twotone.ctl
.control
set iip3_low = "$&twotone_iip3_dbm"

* high edge, post-distortion off
* A 4 ps step holds IM3 within 0.05 dB of a 2 ps step at these tones.
set edge_tone1 = 2.3e9
set edge_tone2 = 2.4e9
set edge_step = 4p
alterparam tone1_freq = $edge_tone1
alterparam tone2_freq = $edge_tone2
alterparam pd_off_level = 1
reset
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran $edge_step 50n 0 $edge_step
.endc
.include edges_window.ctl
.include measure/twotone.ctl
.control
set iip3_high_off = "$&twotone_iip3_dbm"

* high edge, post-distortion on at the held code
alterparam pd_off_level = 0
reset
option reltol=1e-5 abstol=1e-13 vntol=1e-8
tran $edge_step 50n 0 $edge_step
.endc
.include edges_window.ctl
.include measure/twotone.ctl
.control
let iip3_low_off_dbm = $iip3_low_off
let iip3_low_dbm = $iip3_low
let iip3_high_off_dbm = $iip3_high_off
let iip3_high_dbm = twotone_iip3_dbm
let pd_gain_low_db = iip3_low_dbm - iip3_low_off_dbm
let pd_gain_high_db = iip3_high_dbm - iip3_high_off_dbm

* report
if $?meas_error
  echo "no figure: edges: no figures, see the errors above"
else
  echo "iip3_low_off_dbm = $&iip3_low_off_dbm"
  echo "iip3_low_dbm = $&iip3_low_dbm"
  echo "pd_gain_low_db = $&pd_gain_low_db"
  echo "iip3_high_off_dbm = $&iip3_high_off_dbm"
  echo "iip3_high_dbm = $&iip3_high_dbm"
  echo "pd_gain_high_db = $&pd_gain_high_db"
end
.endc
.end
