Operating point of a working macro at fs, 85 C, 1.71 V
* expect accepted 1 0
* absent-error op:
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 69u
let op_startup = 7.6n
let op_ib1 = -138u
let op_cg = -2.87m
let op_ib2 = -207u
let op_cs = 11.0m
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
