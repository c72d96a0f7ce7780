* Mean supply current
.control
* check the window
if idd_from ge idd_to or idd_from lt vecmin(time) or idd_to gt vecmax(time)
  echo "no figure: idd: the window lies outside the run"
  set meas_error
end

* average over the window
let idd_mean = 1e30
meas tran idd_mean avg idd_current from=$&idd_from to=$&idd_to
if idd_mean eq 1e30
  echo "no figure: idd: the average failed"
  set meas_error
end
let idd_ma = abs(idd_mean)*1e3
.endc
