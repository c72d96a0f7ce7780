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
let band_value = vdb(outp, outn) - vdb(vdd)
let band_low = 1e6
let band_high = 2.5e9
let band_sign = 1
.endc
.include measure/band.ctl
.control
* report
if $?meas_error
  echo "no figure: psr: no figures, see the errors above"
else
  echo "gain_max_db = $&band_result"

  * curve for the datasheet
  set wr_singlescale
  set wr_vecnames
  let supply_gain_db = vdb(outp, outn) - vdb(vdd)
  wrdata psr_curve.txt supply_gain_db
end
.endc
.end
