* Twins of M1 and M2
* Read M1's and M2's margins from twins, because the extracted core renumbers
* its devices. E sources copy the real device's node voltages onto each twin, so
* the twin draws no current from the macro and adds no noise or node to it.
etwin_m1_gate twin_m1_gate 0 xdut.xcore.g1 0 1
etwin_m1_drain twin_m1_drain 0 xdut.xcore.d1 0 1
etwin_m1_source twin_m1_source 0 rf_in 0 1
xtwin_m1 twin_m1_drain twin_m1_gate twin_m1_source 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.96 as=3.96 pd=26.64 ps=26.64 sa=1.27 sb=6.07 sd=0.33
etwin_m2_gate twin_m2_gate 0 xdut.xcore.g2 0 1
etwin_m2_drain twin_m2_drain 0 xdut.xcore.d2 0 1
xtwin_m2 twin_m2_drain twin_m2_gate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=17.08 as=17.08 pd=112.54 ps=112.54 sa=0.31 sb=0.31 sd=0.33
