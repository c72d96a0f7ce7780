Two-tone IIP3 of a known cubic
* y = 10 x - 1000 x^3 on a matched pad, tones at -30 dBm available from 50 ohm
* expect iip3_dbm -8.8494 0.02
* expect p1_db -20.1977 0.01
vtone1 src mid sin(0 20m 1e9)
vtone2 mid 0 sin(0 20m 1.1e9)
rsource src pad 50
rload pad 0 50
bcubic out 0 v=10*v(pad) - 1000*v(pad)*v(pad)*v(pad)
rout out 0 1k
.control
set num_threads=1
option reltol=1e-6
tran 2p 40n 0 2p
let twotone_out = v(out)
let twotone_f1 = 1e9
let twotone_f2 = 1.1e9
let twotone_from = 20n
let twotone_to = 40n
let twotone_pin_dbm = -30
.endc
.include ../../bench/measure/twotone.ctl
.control
echo "iip3_dbm = $&twotone_iip3_dbm"
echo "p1_db = $&twotone_p1_db"
.endc
.end
