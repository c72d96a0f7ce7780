* Reference settling time
.control
* check that the reference wakes up
let settle_half = -1
meas tran settle_half when settle_current=$&settle_design*0.5 rise=1
if settle_half lt 0
  echo "no figure: settle: the reference never reaches half its design current"
  set meas_error
end

* read the settled values
let settle_final = 0
let settle_startup_final = 0
meas tran settle_final find settle_current at=$&settle_final_time
meas tran settle_startup_final find settle_startup at=$&settle_final_time
if abs(settle_final) le 0
  echo "no figure: settle: no reference current at the end of the window"
  set meas_error
  let settle_final = 1
end
if abs(settle_startup_final) ge 0.01*abs(settle_final)
  echo "no figure: settle: the start-up device still carries 1% or more of the reference current"
  set meas_error
end

* find the last exit from the 2% band
let settle_error = abs(settle_current/settle_final - 1)
let settle_time = -1
meas tran settle_time when settle_error=0.02 cross=last from=0 to=$&settle_final_time
if settle_time lt 0
  echo "no figure: settle: no crossing of the 2% band"
  set meas_error
end
let settle_us = settle_time*1e6
.endc
