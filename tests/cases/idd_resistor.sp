Mean supply current of a resistor with a pulse outside the window
* expect idd_ma 10.000 0.005
* expect idd_pulse_ma 20.000 0.005
vdd vdd 0 1.8
rload vdd 0 180
vpulse gate 0 pwl(0 0 2u 0 2.001u 1.8 3u 1.8 3.001u 0)
bextra vdd 0 i=v(gate)/180
.control
set num_threads=1
tran 1n 5u
let idd_current = i(vdd)
let idd_from = 0.5u
let idd_to = 1.5u
.endc
.include ../../bench/measure/idd.ctl
.control
let idd_quiet = idd_ma
let idd_from = 2.2u
let idd_to = 2.8u
.endc
.include ../../bench/measure/idd.ctl
.control
echo "idd_ma = $&idd_quiet"
echo "idd_pulse_ma = $&idd_ma"
.endc
.end
