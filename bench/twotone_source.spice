* kobnc two-tone source
.param tone1_freq = 1e9
.param tone2_freq = 1.1e9

* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply and two tones at -30 dBm each, available from 50 ohm
vdd vdd 0 {vdd}
vtone1 src tone2 dc 0 sin(0 20m {tone1_freq})
vtone2 tone2 0 dc 0 sin(0 20m {tone2_freq})
rsource src rf_in 50
