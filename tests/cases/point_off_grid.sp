Sweep point between two points of the sweep
* expect-error point: the sweep has no point
* absent gain_db
vin in 0 dc 0 ac 1
rpole in out 1k
cpole out 0 159.1549f
.control
set num_threads=1
ac dec 1 1e7 1e10
let point_freq = 1.1e9
.endc
.include ../../bench/measure/point.ctl
.control
let gain_db = vdb(out)[point_index]
if $?meas_error
  echo "no figure: no figures"
else
  echo "gain_db = $&gain_db"
end
.endc
.end
