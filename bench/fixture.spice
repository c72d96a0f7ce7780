* kobnc test fixture
.include trim_code.spice

* macro
xdut rf_in outp outn bufp bufn abus code0 code1 code2 code3 bus_sel0 bus_sel1 buf_en pd_off vdd 0 kobnc

* pad and mixer loads
cpad rf_in 0 150f
cmixp outp 0 300f
cmixn outn 0 300f

* tester on the bus
cbus abus 0 1p

* pin drivers, 1 kohm each
rcode0 code0 code0_drive 1k
rcode1 code1 code1_drive 1k
rcode2 code2 code2_drive 1k
rcode3 code3 code3_drive 1k
rsel0 bus_sel0 bus_sel0_drive 1k
rsel1 bus_sel1 bus_sel1_drive 1k
rbuf buf_en buf_en_drive 1k
rpdoff pd_off pd_off_drive 1k
