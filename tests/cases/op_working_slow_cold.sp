Operating point of a working macro at ss, -40 C, 1.71 V
* expect accepted 1 0
* absent-error op:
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
