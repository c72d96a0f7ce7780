Operating point window at its edges
* expect-error op: low is outside 30% of its design value
* expect-error op: high is outside 30% of its design value
* absent-error op: inside is outside
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_design = 2m
let op_value = 1.5m
set op_name = inside
.endc
.include ../../bench/measure/opcheck.ctl
.control
let op_value = 1.3m
set op_name = low
.endc
.include ../../bench/measure/opcheck.ctl
.control
let op_value = 2.7m
set op_name = high
.endc
.include ../../bench/measure/opcheck.ctl
.end
