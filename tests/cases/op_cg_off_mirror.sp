Operating point with the CG branch at half its mirror ratio
* expect-error op: cg_ratio is outside
* absent-error op: cs_ratio
* absent accepted
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 50.0u
let op_startup = 0.09p
let op_ib1 = 200u
let op_cg = -0.98m
let op_ib2 = 150u
let op_cs = -7.76m
let op_diode_vds = 0.219
let op_diode_vdsat = 0.143
let op_degen_vds = 0.25
let op_degen_vdsat = 0.055
let op_m1_vds = 1.364
let op_m1_vdsat = 0.124
let op_m2_vds = 0.315
let op_m2_vdsat = 0.119
compose op_feed_vds values 0.2187 0.2041 0.266 0.6364 0.2663 0.7676 0.2667 0.9436 0.2658 0.2611
compose op_feed_vdsat values 0.1055 0.0862 0.1056 0.1356 0.1059 0.1356 0.1065 0.1359 0.106 0.1384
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
