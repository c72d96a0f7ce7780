kobnc supply rejection
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice

* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* ripple on the supply, source at rest
vdd vdd 0 dc {vdd} ac 1
vsource src 0 dc 0
rsource src rf_in 50

.include operating_point.ctl
.control
* sweep from 1 MHz to 2.5 GHz
ac dec 20 1e6 2.5e9
set sweep = $curplot
let band_value = vdb(outp, outn) - vdb(vdd)
let band_low = 1e6
let band_high = 2.5e9
let band_sign = 1
.endc
.include measure/band.ctl
.control
let gain_max_db = band_result

* each output's own supply transfer
let supply_gain_db = vdb(outp, outn) - vdb(vdd)
let outp_gain_db = vdb(outp) - vdb(vdd)
let outp_phase_deg = 180/pi*ph(v(outp)/v(vdd))
let outn_gain_db = vdb(outn) - vdb(vdd)
let outn_phase_deg = 180/pi*ph(v(outn)/v(vdd))

* read both outputs at 2.5 GHz, the sweep's last point
let point_freq = 2.5e9
.endc
.include measure/point.ctl
.control
let outp_gain_2g5_db = outp_gain_db[point_index]
let outp_phase_2g5_deg = outp_phase_deg[point_index]
let outn_gain_2g5_db = outn_gain_db[point_index]
let outn_phase_2g5_deg = outn_phase_deg[point_index]

* read both outputs at 1 MHz, 100 MHz and 1 GHz from a sweep of whole decades
ac dec 1 1e6 1e9
let outp_gain_db = vdb(outp) - vdb(vdd)
let outp_phase_deg = 180/pi*ph(v(outp)/v(vdd))
let outn_gain_db = vdb(outn) - vdb(vdd)
let outn_phase_deg = 180/pi*ph(v(outn)/v(vdd))
let point_freq = 1e6
.endc
.include measure/point.ctl
.control
let outp_gain_1meg_db = outp_gain_db[point_index]
let outp_phase_1meg_deg = outp_phase_deg[point_index]
let outn_gain_1meg_db = outn_gain_db[point_index]
let outn_phase_1meg_deg = outn_phase_deg[point_index]
let point_freq = 100e6
.endc
.include measure/point.ctl
.control
let outp_gain_100meg_db = outp_gain_db[point_index]
let outp_phase_100meg_deg = outp_phase_deg[point_index]
let outn_gain_100meg_db = outn_gain_db[point_index]
let outn_phase_100meg_deg = outn_phase_deg[point_index]
let point_freq = 1e9
.endc
.include measure/point.ctl
.control
let outp_gain_1g_db = outp_gain_db[point_index]
let outp_phase_1g_deg = outp_phase_deg[point_index]
let outn_gain_1g_db = outn_gain_db[point_index]
let outn_phase_1g_deg = outn_phase_deg[point_index]

* bring the first sweep's figures over
let gain_max_db = {$sweep}.gain_max_db
let outp_gain_2g5_db = {$sweep}.outp_gain_2g5_db
let outp_phase_2g5_deg = {$sweep}.outp_phase_2g5_deg
let outn_gain_2g5_db = {$sweep}.outn_gain_2g5_db
let outn_phase_2g5_deg = {$sweep}.outn_phase_2g5_deg

* report
if $?meas_error
  echo "no figure: psr: no figures, see the errors above"
else
  echo "gain_max_db = $&gain_max_db"
  echo "outp_gain_1meg_db = $&outp_gain_1meg_db"
  echo "outp_phase_1meg_deg = $&outp_phase_1meg_deg"
  echo "outn_gain_1meg_db = $&outn_gain_1meg_db"
  echo "outn_phase_1meg_deg = $&outn_phase_1meg_deg"
  echo "outp_gain_100meg_db = $&outp_gain_100meg_db"
  echo "outp_phase_100meg_deg = $&outp_phase_100meg_deg"
  echo "outn_gain_100meg_db = $&outn_gain_100meg_db"
  echo "outn_phase_100meg_deg = $&outn_phase_100meg_deg"
  echo "outp_gain_1g_db = $&outp_gain_1g_db"
  echo "outp_phase_1g_deg = $&outp_phase_1g_deg"
  echo "outn_gain_1g_db = $&outn_gain_1g_db"
  echo "outn_phase_1g_deg = $&outn_phase_1g_deg"
  echo "outp_gain_2g5_db = $&outp_gain_2g5_db"
  echo "outp_phase_2g5_deg = $&outp_phase_2g5_deg"
  echo "outn_gain_2g5_db = $&outn_gain_2g5_db"
  echo "outn_phase_2g5_deg = $&outn_phase_2g5_deg"

  * curves for the datasheet, from the first sweep
  setplot $sweep
  set wr_singlescale
  set wr_vecnames
  wrdata psr_curve.txt supply_gain_db outp_gain_db outp_phase_deg outn_gain_db outn_phase_deg
end
.endc
.end
