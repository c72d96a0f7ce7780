Tone gain of a known amplifier
* the output is five times the input with a phase shift, an offset and a second harmonic
* expect gain_db 13.9794 0.002
* expect loss_db -13.9794 0.002
vin in 0 sin(0 0.01 1e9 0 0 0)
vfund fund 0 sin(0.9 0.05 1e9 0 0 -70)
vharm out fund sin(0 0.02 2e9 0 0 30)
rin in 0 1k
rout out 0 1k
.control
set num_threads=1
tran 2p 30n 0 5p
let tone_in = v(in)
let tone_out = v(out)
let tone_freq = 1e9
let tone_from = 10n
let tone_to = 30n
.endc
.include ../../bench/measure/tone.ctl
.control
let gain_db = tone_gain_db
let tone_in = v(out)
let tone_out = v(in)
.endc
.include ../../bench/measure/tone.ctl
.control
echo "gain_db = $&gain_db"
echo "loss_db = $&tone_gain_db"
.endc
.end
