Operating point with the reference at twice its design value
* expect-error op: reference is outside
* absent accepted
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 100u
let op_startup = 1n
let op_ib1 = -200u
let op_cg = -4.56m
let op_ib2 = -300u
let op_cs = 15.4m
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
