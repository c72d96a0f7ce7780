Settling of a reference that overshoots
* the current leaves the 2% band for the last time at 51 uA on its way down, at 7.6 us
* expect settle_us 7.600 0.002
vref ref 0 pwl(0 0 1u 0 5u 50u 6u 55u 8u 50u 12u 50u)
vstart start 0 pwl(0 0 1u 20u 5u 0.1u 12u 0.1u)
rref ref 0 1
rstart start 0 1
.control
set num_threads=1
tran 1n 12u 0 10n
let settle_current = v(ref)
let settle_startup = v(start)
let settle_design = 50u
let settle_final_time = 11u
.endc
.include ../../bench/measure/settle.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "settle_us = $&settle_us"
end
.endc
.end
