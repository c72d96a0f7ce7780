Operating point with the reference at zero
* expect-error op: reference is outside
* absent accepted
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 2n
let op_startup = 1n
let op_ib1 = -4n
let op_cg = -80n
let op_ib2 = -6n
let op_cs = -0.3m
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
