* DC operating point of the macro

* unloaded twins of M1 and M2
* Read M1's and M2's margins from twins, because the extracted core renumbers
* its devices. E sources copy the real device's node voltages onto each twin, so
* the twin draws no current from the macro and adds no noise or node to it.
etwin_m1_gate twin_m1_gate 0 xdut.xcore.g1 0 1
etwin_m1_drain twin_m1_drain 0 outp 0 1
etwin_m1_source twin_m1_source 0 rf_in 0 1
xtwin_m1 twin_m1_drain twin_m1_gate twin_m1_source 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=3.48 pd=26.32 ps=26.32 sa=1.27 sb=6.07 sd=0.33
etwin_m2_gate twin_m2_gate 0 xdut.xcore.g2 0 1
etwin_m2_drain twin_m2_drain 0 xdut.xcore.d2 0 1
xtwin_m2 twin_m2_drain twin_m2_gate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54 sa=0.31 sb=0.31 sd=0.33

.control
set num_threads=1
op

* bias currents
let op_reference = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let op_startup = @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
let op_ib1 = @m.xdut.xbias.xmcasc1.msky130_fd_pr__pfet_01v8[id]
let op_ib2 = @m.xdut.xbias.xmcasc2.msky130_fd_pr__pfet_01v8[id]
let op_cg = i(l.xdut.xlp1.ls)
let op_cs = i(l.xdut.xlp2.ls)

* reference pair headroom
let op_diode_vds = @m.xdut.xbias.xmdiode.msky130_fd_pr__nfet_01v8[vds]
let op_diode_vdsat = @m.xdut.xbias.xmdiode.msky130_fd_pr__nfet_01v8[vdsat]
let op_degen_vds = @m.xdut.xbias.xmdegen.msky130_fd_pr__nfet_01v8[vds]
let op_degen_vdsat = @m.xdut.xbias.xmdegen.msky130_fd_pr__nfet_01v8[vdsat]

* M1 and M2 headroom from their twins
let op_m1_vds = @m.xtwin_m1.msky130_fd_pr__nfet_01v8[vds]
let op_m1_vdsat = @m.xtwin_m1.msky130_fd_pr__nfet_01v8[vdsat]
let op_m2_vds = @m.xtwin_m2.msky130_fd_pr__nfet_01v8[vds]
let op_m2_vdsat = @m.xtwin_m2.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.include kobnc_op.ctl
