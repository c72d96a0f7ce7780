Mean supply current over a reversed window
* expect-error idd: the window lies outside the run
* absent idd_ma
vdd vdd 0 1.8
rload vdd 0 180
.control
set num_threads=1
tran 1n 5u
let idd_current = i(vdd)
let idd_from = 3u
let idd_to = 1u
.endc
.include ../../bench/measure/idd.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "idd_ma = $&idd_ma"
end
.endc
.end
