Balance of two RC networks
* outp has its pole at 1 GHz, outn is inverted at 0.9 with its pole at 2 GHz
* expect amp_error_db 3.6016 0.002
* expect phase_error_deg 19.4711 0.002
vin in 0 dc 0 ac 1
rp in outp 1k
cp outp 0 159.1549f
einvert inverted 0 in 0 -0.9
rn inverted outn 1k
cn outn 0 79.57747f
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
