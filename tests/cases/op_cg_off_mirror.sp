Operating point with the CG branch at half its mirror ratio
* expect-error op: cg_ratio is outside
* absent-error op: cs_ratio
* absent accepted
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 50u
let op_startup = 1n
let op_ib1 = -100u
let op_cg = -1.14m
let op_ib2 = -150u
let op_cs = 7.68m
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
