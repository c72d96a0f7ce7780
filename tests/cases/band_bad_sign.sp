Band worst with no direction
* expect-error band: band_sign must be
* absent gain_min_db
vin in 0 dc 0 ac 1
rload in 0 1k
.control
set num_threads=1
ac lin 291 0.1e9 3e9
let band_value = vdb(in)
let band_low = 0.3e9
let band_high = 2.5e9
let band_sign = 0
.endc
.include ../../bench/measure/band.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "gain_min_db = $&band_result"
end
.endc
.end
