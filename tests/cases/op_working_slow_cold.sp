Operating point of a working macro at ss, -40 C, 1.71 V
* expect accepted 1 0
* absent-error op:
* schematic at ss, -40 C, 1.71 V, res and cap high, with the degenerated pair device at 0.25 V
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 40.32u
let op_startup = 0.17p
let op_ib1 = 161.4u
let op_cg = -1.58m
let op_ib2 = 121.1u
let op_cs = -6.48m
let op_diode_vds = 0.203
let op_diode_vdsat = 0.112
let op_degen_vds = 0.25
let op_degen_vdsat = 0.041
let op_m1_vds = 1.326
let op_m1_vdsat = 0.095
let op_m2_vds = 0.272
let op_m2_vdsat = 0.095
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
