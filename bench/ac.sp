kobnc gain and input match
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice

* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply and 50 ohm source
vdd vdd 0 {vdd}
vsource src 0 dc 0 ac 1
rsource src rf_in 50

.include operating_point.ctl
.control
* sweep the band in 10 MHz steps
ac lin 291 0.1e9 3e9
let band_low = 0.3e9
let band_high = 2.5e9

* differential gain from the pad
let band_value = vdb(outp, outn) - vdb(rf_in)
let band_sign = -1
.endc
.include measure/band.ctl
.control
let gain_min_db = band_result

* reflection at the pad
let s11_pad = v(rf_in)
let s11_source = v(src)
.endc
.include measure/s11.ctl
.control
let band_value = s11_db
let band_sign = 1
.endc
.include measure/band.ctl
.control
let s11_max_db = band_result

* report
if $?meas_error
  echo "no figure: ac: no figures, see the errors above"
else
  echo "gain_min_db = $&gain_min_db"
  echo "s11_max_db = $&s11_max_db"

  * curves for the datasheet
  set wr_singlescale
  set wr_vecnames
  let gain_db = vdb(outp, outn) - vdb(rf_in)
  wrdata ac_curve.txt gain_db s11_db
end
.endc
.end
