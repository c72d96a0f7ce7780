Noise figure of a matched load at 290 K, circuit at -40 C
* expect nf_max_db 3.0103 0.001
.temp -40
vsource src 0 dc 0 ac 1
rsource src pad 50 noisy=0
* hold the load at 290 K, since dtemp is honoured in .noise and temp is not
rload pad 0 50 dtemp=56.85
.control
set num_threads=1
noise v(pad) vsource lin 221 0.3e9 2.5e9
setplot noise1
let nf_input_noise = inoise_spectrum
let nf_source_ohm = 50
.endc
.include ../../bench/measure/nf.ctl
.control
let band_value = nf_db
let band_low = 0.3e9
let band_high = 2.5e9
let band_sign = 1
.endc
.include ../../bench/measure/band.ctl
.control
echo "nf_max_db = $&band_result"
.endc
.end
