* kobnc balun LNA

* DC resistance of Lin, 0 for the coil model's split loss
.param lin_rdc = 0

.subckt kobnc rf_in outp outn bufp bufn abus code0 code1 code2 code3 bus_sel0 bus_sel1 buf_en pd_off vdd vss

* blocks
xbias vdd vss ib1 ib2 ibd ibt ibuf vcas kobnc_bias
xcore rf_in outp outn pk1 pk2 vdd vss ib1 ib2 ibd ibt vcas code0 code1 code2 code3 pd_off vpd vb2 kobnc_core
xbuffer outp outn bufp bufn buf_en ibuf vdd vss kobnc_buffer
xbus abus bus_sel0 bus_sel1 vpd outp vb2 vcas vdd vss kobnc_bus

* input and shunt-peaking coils
xlin rf_in vss coil l=100n rdc={lin_rdc}
xlp1 pk1 vdd coil l=12n
xlp2 pk2 vdd coil l=2.95n

* estimated wire loads between the blocks
Cwoutp outp vss 10f
Cwoutn outn vss 10f
Cwvpd vpd vss 5f
Cwvb2 vb2 vss 5f
.ends kobnc
