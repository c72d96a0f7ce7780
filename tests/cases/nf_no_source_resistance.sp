Noise figure with no source resistance
* expect-error nf: the source resistance must be above zero
* absent nf_max_db
vsource src 0 dc 0 ac 1
rsource src pad 50 noisy=0
rload pad 0 50
.control
set num_threads=1
noise v(pad) vsource lin 221 0.3e9 2.5e9
setplot noise1
let nf_input_noise = inoise_spectrum
let nf_source_ohm = 0
.endc
.include ../../bench/measure/nf.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "nf_max_db = $&nf_db"
end
.endc
.end
