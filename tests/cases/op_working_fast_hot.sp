Operating point of a working macro at fs, 85 C, 1.71 V
* expect accepted 1 0
* absent-error op:
* schematic at fs, 85 C, 1.71 V, res and cap low, with the degenerated pair device at 0.25 V
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_reference = 68.96u
let op_startup = 0.73p
let op_ib1 = 275.9u
let op_cg = -2.47m
let op_ib2 = 207.0u
let op_cs = -11.11m
let op_diode_vds = 0.262
let op_diode_vdsat = 0.186
let op_degen_vds = 0.25
let op_degen_vdsat = 0.069
let op_m1_vds = 1.217
let op_m1_vdsat = 0.167
let op_m2_vds = 0.374
let op_m2_vdsat = 0.151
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
