Settling of a reference that stays near zero
* leakage settles early and flat, but never reaches half the design current
* expect-error settle: the reference never reaches half its design current
* absent settle_us
vref ref 0 pwl(0 0 1u 0 3u 20u 12u 20u)
vstart start 0 dc 0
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
