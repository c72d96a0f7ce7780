Balance with no signal at outn
* expect-error balance: an output carries no signal
* absent amp_error_db
* absent phase_error_deg
vin in 0 dc 0 ac 1
rp in outp 1k
cp outp 0 159.1549f
rn outn 0 1k
.control
set num_threads=1
ac lin 221 0.3e9 2.5e9
let balance_outp = v(outp)
let balance_outn = v(outn)
let band_low = 0.3e9
let band_high = 2.5e9
.endc
.include ../../bench/measure/balance.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "amp_error_db = $&balance_amp_error_db"
  echo "phase_error_deg = $&balance_phase_error_deg"
end
.endc
.end
