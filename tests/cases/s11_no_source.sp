Reflection with a dead source
* expect-error s11: the source amplitude must be above zero
* absent s11_max_db
vsource src 0 dc 0 ac 0
rsource src pad 50
rload pad 0 150
.control
set num_threads=1
ac lin 291 0.1e9 3e9
let s11_pad = v(pad)
let s11_source = v(src)
.endc
.include ../../bench/measure/s11.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "s11_max_db = $&s11_db"
end
.endc
.end
