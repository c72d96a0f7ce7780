kobnc output balance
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
ac lin 221 0.3e9 2.5e9
let band_low = 0.3e9
let band_high = 2.5e9

* compare outp with the inverted outn
let balance_outp = v(outp)
let balance_outn = v(outn)
.endc
.include measure/balance.ctl
.control
* report
if $?meas_error
  echo "no figure: balance: no figures, see the errors above"
else
  echo "amp_error_db = $&balance_amp_error_db"
  echo "phase_error_deg = $&balance_phase_error_deg"

  * curve for the datasheet
  set wr_singlescale
  set wr_vecnames
  let amp_error_db = balance_amp_db
  let phase_error_deg = balance_phase_deg
  wrdata balance_curve.txt amp_error_db phase_error_deg
end
.endc
.end
