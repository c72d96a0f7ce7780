Reflection of a 50 ohm input with a shunt capacitor
* expect s11_max_db -12.3045 0.002
* expect s11_min_db -30.4615 0.002
vsource src 0 dc 0 ac 1
rsource src pad 50
rload pad 0 50
cshunt pad 0 0.6366198e-12
.control
set num_threads=1
ac lin 291 0.1e9 3e9
let s11_pad = v(pad)
let s11_source = v(src)
.endc
.include ../../bench/measure/s11.ctl
.control
let band_value = s11_db
let band_low = 0.3e9
let band_high = 2.5e9
let band_sign = 1
.endc
.include ../../bench/measure/band.ctl
.control
let s11_max_db = band_result
let band_sign = -1
.endc
.include ../../bench/measure/band.ctl
.control
echo "s11_max_db = $&s11_max_db"
echo "s11_min_db = $&band_result"
.endc
.end
