* Operating point of the macro
.control
* check the reference and the two branch currents
let op_design = 50u
let op_value = op_reference
set op_name = reference
.endc
.include measure/opcheck.ctl
.control
let op_design = 2.0m
let op_value = abs(op_cg)
set op_name = cg_current
.endc
.include measure/opcheck.ctl
.control
let op_design = 7.5m
let op_value = abs(op_cs)
set op_name = cs_current
.endc
.include measure/opcheck.ctl
