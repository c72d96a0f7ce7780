Noise figure of a shunt resistor behind a capacitor
* expect nf_max_db 2.7000 0.002
* expect nf_min_db 0.3446 0.002
vsource src 0 dc 0 ac 1
rsource src pad 50 noisy=0
rshunt pad mid 50 dtemp=-10.15
cshunt mid 0 3.183099e-12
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
let nf_max_db = band_result
let band_sign = -1
.endc
.include ../../bench/measure/band.ctl
.control
echo "nf_max_db = $&nf_max_db"
echo "nf_min_db = $&band_result"
.endc
.end
