Operating point of a working macro at ss, -40 C, 1.71 V
* expect accepted 1 0
* absent-error op:
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 40.3u
let op_startup = 1.7n
let op_ib1 = -80.7u
let op_cg = -1.93m
let op_ib2 = -121.1u
let op_cs = 6.40m
.endc
.include ../../bench/kobnc_op.ctl
.control
if $?meas_error
  echo "no figure: refused"
else
  echo "accepted = 1"
end
.endc
.end
