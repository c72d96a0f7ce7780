* kobnc two-tone source
* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply and two tones at -30 dBm each, available from 50 ohm
vdd vdd 0 {vdd}
vtone1 src tone2 dc 0 sin(0 20m 1e9)
vtone2 tone2 0 dc 0 sin(0 20m 1.1e9)
rsource src rf_in 50
