kobnc noise figure
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice

* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply and noiseless 50 ohm source
vdd vdd 0 {vdd}
vsource src 0 dc 0 ac 1
rsource src rf_in 50 noisy=0

.include operating_point.ctl
.control
* refer the differential output noise to the source
noise v(outp, outn) vsource lin 221 0.3e9 2.5e9
setplot noise1
let nf_input_noise = inoise_spectrum
let nf_source_ohm = 50
.endc
.include measure/nf.ctl
.control
let band_value = nf_db
let band_low = 0.3e9
let band_high = 2.5e9
let band_sign = 1
.endc
.include measure/band.ctl
.control
* report
if $?meas_error
  echo "no figure: noise: no figures, see the errors above"
else
  echo "nf_max_db = $&band_result"

  * curve for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata noise_curve.txt nf_db
end
.endc
.end
