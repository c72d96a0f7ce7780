Operating point with the ib1 cascode out of saturation
* expect-error op: bias_margin is outside
* expect bias_margin_mv 27 0.05
* absent-error op: pair_diode_margin
* absent-error op: pair_degen_margin
* absent-error op: m1_margin
* absent-error op: m2_margin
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
let op_diode_vds = 0.219
let op_diode_vdsat = 0.143
let op_degen_vds = 0.25
let op_degen_vdsat = 0.055
let op_m1_vds = 1.364
let op_m1_vdsat = 0.124
let op_m2_vds = 0.315
let op_m2_vdsat = 0.119
* the ib1 cascode as it stood at ff_hot, every pfet read with a negative sign
compose op_feed_vds values 0.2487 0.166 0.266 0.6364 0.2663 0.7676 0.2667 0.9436 0.2658 0.2611
let op_feed_vds = -op_feed_vds
compose op_feed_vdsat values 0.1055 0.139 0.1056 0.1356 0.1059 0.1356 0.1065 0.1359 0.106 0.1384
let op_feed_vdsat = -op_feed_vdsat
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
