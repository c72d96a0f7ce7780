Operating point with the degenerated reference device in triode
* expect-error op: pair_degen_margin is outside
* absent-error op: pair_diode_margin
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
let op_degen_vds = 0.010
let op_degen_vdsat = 0.069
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
