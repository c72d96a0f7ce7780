Operating point of a working macro at ff, 85 C, 1.71 V
* expect accepted 1 0
* absent-error op:
* expect bias_margin_mv 113.2 0.05
* extracted core at ff_hot, from the bias bench
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 67.20u
let op_startup = 2.6p
let op_ib1 = 312.7u
let op_cg = -2.791m
let op_ib2 = 199.7u
let op_cs = -10.31m
let op_diode_vds = 0.4434
let op_diode_vdsat = 0.1641
let op_degen_vds = 0.2902
let op_degen_vdsat = 0.0574
let op_m1_vds = 1.1514
let op_m1_vdsat = 0.1689
let op_m2_vds = 0.3671
let op_m2_vdsat = 0.1457
* bias outputs from the schematic run at the same corner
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
let bias_margin_mv = 1e3*op_bias_margin
echo "bias_margin_mv = $&bias_margin_mv"
.endc
.end
