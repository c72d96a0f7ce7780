Two-tone IIP3 with the high product the larger
* fundamentals 0.1 V, products 2 mV and 1 mV, so IIP3 = -30 + (-20 + 53.979)/2 dBm
* expect iip3_dbm -13.0103 0.01
* expect im3_dbc -33.9794 0.01
vf1 a 0 sin(0 0.1 1e9)
vf2 b a sin(0 0.1 1.1e9 0 0 40)
vlow c b sin(0 1e-3 0.9e9 0 0 70)
vhigh out c sin(0 2e-3 1.2e9 0 0 -20)
rout out 0 1k
.control
set num_threads=1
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
echo "im3_dbc = $&twotone_im3_dbc"
.endc
.end
