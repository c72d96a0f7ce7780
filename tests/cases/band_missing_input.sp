Band worst with no input vector
* expect-error band_value
* absent gain_min_db
vin in 0 dc 0 ac 1
rload in 0 1k
.control
set num_threads=1
ac lin 291 0.1e9 3e9
let band_low = 0.3e9
let band_high = 2.5e9
let band_sign = -1
.endc
.include ../../bench/measure/band.ctl
.control
echo "gain_min_db = $&band_result"
.endc
.end
