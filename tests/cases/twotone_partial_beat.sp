Two-tone IIP3 over a window that cuts the beat
* expect-error twotone: the window must hold whole periods
* absent iip3_dbm
vf1 a 0 sin(0 0.1 1e9)
vf2 out a sin(0 0.1 1.1e9)
rout out 0 1k
.control
set num_threads=1
tran 2p 40n 0 2p
let twotone_out = v(out)
let twotone_f1 = 1e9
let twotone_f2 = 1.1e9
let twotone_from = 25n
let twotone_to = 40n
let twotone_pin_dbm = -30
.endc
.include ../../bench/measure/twotone.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "iip3_dbm = $&twotone_iip3_dbm"
end
.endc
.end
