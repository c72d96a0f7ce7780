Operating-point window at its edges
* expect-error op: low is outside its window
* expect-error op: high is outside its window
* absent-error op: inside is outside
* absent-error op: lower_edge is outside
* absent-error op: upper_edge is outside
vdd vdd 0 1.8
rload vdd 0 1k
.control
set num_threads=1
op
let op_low = 1.4m
let op_high = 2.6m
let op_value = 2m
set op_name = inside
.endc
.include ../../bench/measure/opcheck.ctl
.control
let op_value = 1.4m
set op_name = lower_edge
.endc
.include ../../bench/measure/opcheck.ctl
.control
let op_value = 2.6m
set op_name = upper_edge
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
