Operating point of a working macro at ss, -40 C, 1.71 V
* expect accepted 1 0
* absent-error op:
* expect bias_margin_mv 111.7 0.05
* extracted core at ss_cold, from the bias bench
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 38.95u
let op_startup = 0.12f
let op_ib1 = 180.3u
let op_cg = -1.705m
let op_ib2 = 115.2u
let op_cs = -5.838m
let op_diode_vds = 0.3337
let op_diode_vdsat = 0.1046
let op_degen_vds = 0.2240
let op_degen_vdsat = 0.0370
let op_m1_vds = 1.2952
let op_m1_vdsat = 0.1048
let op_m2_vds = 0.2529
let op_m2_vdsat = 0.0977
* bias outputs from the schematic run at the same corner
compose op_feed_vds values 0.193 0.306 0.1815 0.6546 0.1818 0.8307 0.1816 0.8888 0.1834 0.3868
compose op_feed_vdsat values 0.069 0.056 0.069 0.0878 0.0692 0.0877 0.0699 0.0886 0.0693 0.089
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
