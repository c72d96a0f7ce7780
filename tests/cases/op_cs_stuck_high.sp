Operating point with the CS branch at twice its mirror ratio
* expect-error op: cs_ratio is outside
* absent-error op: cg_ratio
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
let op_cs = -15.5m
let op_diode_vds = 0.219
let op_diode_vdsat = 0.143
let op_degen_vds = 0.25
let op_degen_vdsat = 0.055
let op_m1_vds = 1.364
let op_m1_vdsat = 0.124
let op_m2_vds = 0.315
let op_m2_vdsat = 0.119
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
