Two-tone IIP2 of a squarer, the difference product the larger
* y = 10 x + 100 x^2 on a matched pad, the square through a 1.05 GHz low-pass, tones at -30 dBm
* available from 50 ohm; the common mode is the square through a 1.05 GHz high-pass
* expect iip2_sum_dbm -3.0103 0.02
* expect iip2_diff_dbm -9.9608 0.02
* expect iip2_dbm -9.9608 0.02
* expect sum_dbc -26.9897 0.02
* expect diff_dbc -20.0392 0.02
* expect sum_common_dbc -20.9691 0.02
* expect diff_common_dbc -40.4630 0.02
vtone1 src mid sin(0 20m 1e9)
vtone2 mid 0 sin(0 20m 1.1e9)
rsource src pad 50
rload pad 0 50
bsquare square 0 v=100*v(pad)*v(pad)
rlow square low 1k
clow low 0 151.5761f
chigh square high 151.5761f
rhigh high 0 1k
bout out 0 v=10*v(pad) + v(low)
rout out 0 1k
.control
set num_threads=1
option reltol=1e-6
tran 2p 40n 0 2p
let twotone_out = v(out)
let twotone_common = v(high)
let twotone_f1 = 1e9
let twotone_f2 = 1.1e9
let twotone_from = 20n
let twotone_to = 40n
let twotone_pin_dbm = -30
.endc
.include ../../bench/measure/twotone2.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "iip2_sum_dbm = $&twotone2_iip2_sum_dbm"
  echo "iip2_diff_dbm = $&twotone2_iip2_diff_dbm"
  echo "iip2_dbm = $&twotone2_iip2_dbm"
  echo "sum_dbc = $&twotone2_sum_dbc"
  echo "diff_dbc = $&twotone2_diff_dbc"
  echo "sum_common_dbc = $&twotone2_sum_common_dbc"
  echo "diff_common_dbc = $&twotone2_diff_common_dbc"
end
.endc
.end
