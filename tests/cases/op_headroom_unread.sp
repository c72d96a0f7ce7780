Operating point from a bench that reads no headroom
* expect-error op: pair_diode_margin is outside
* expect-error op: pair_degen_margin is outside
* expect-error op: m1_margin is outside
* expect-error op: m2_margin is outside
* expect-error op: bias_margin is outside
* absent accepted
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 50.0u
let op_startup = 0.09p
let op_ib1 = 200u
let op_cg = -1.96m
let op_ib2 = 150u
let op_cs = -7.76m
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
