Band worst of a low-pass
* expect gain_min_db 11.3966 0.002
* expect gain_max_db 19.6257 0.002
vin in 0 dc 0 ac 1
rpole in node 1k
cpole node 0 159.1549e-15
egain out 0 node 0 10
.control
set num_threads=1
ac lin 291 0.1e9 3e9
let band_value = vdb(out)
let band_low = 0.3e9
let band_high = 2.5e9
let band_sign = -1
.endc
.include ../../bench/measure/band.ctl
.control
let gain_min_db = band_result
let band_sign = 1
.endc
.include ../../bench/measure/band.ctl
.control
echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&band_result"
.endc
.end
