Sweep point of a low-pass at its pole
* expect gain_db -3.0103 0.001
* expect phase_deg -45.0 0.01
* expect index 2 0
vin in 0 dc 0 ac 1
rpole in out 1k
cpole out 0 159.1549f
.control
set num_threads=1
ac dec 1 1e7 1e10
let point_freq = 1e9
.endc
.include ../../bench/measure/point.ctl
.control
let gain_db = vdb(out)[point_index]
let phase_deg = 180/pi*ph(v(out))[point_index]
if $?meas_error
  echo "no figure: no figures"
else
  echo "gain_db = $&gain_db"
  echo "phase_deg = $&phase_deg"
  echo "index = $&point_index"
end
.endc
.end
