Tone gain over a window of partial periods
* expect-error tone: the window must hold a whole number of periods
* absent gain_db
vin in 0 sin(0 0.01 1e9)
rin in 0 1k
.control
set num_threads=1
tran 2p 30n 0 5p
let tone_in = v(in)
let tone_out = v(in)
let tone_freq = 1e9
let tone_from = 10n
let tone_to = 25.5n
.endc
.include ../../bench/measure/tone.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "gain_db = $&tone_gain_db"
end
.endc
.end
