* DC operating point of the macro

.include twins.spice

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

* bias outputs headroom, in the order kobnc_op.ctl names them
let op_feed_vds = vector(10)*0
let op_feed_vdsat = vector(10)*0 + 1
let op_feed_vds[0] = @m.xdut.xbias.xmmir1.msky130_fd_pr__pfet_01v8[vds]
let op_feed_vdsat[0] = @m.xdut.xbias.xmmir1.msky130_fd_pr__pfet_01v8[vdsat]
let op_feed_vds[1] = @m.xdut.xbias.xmcasc1.msky130_fd_pr__pfet_01v8[vds]
let op_feed_vdsat[1] = @m.xdut.xbias.xmcasc1.msky130_fd_pr__pfet_01v8[vdsat]
let op_feed_vds[2] = @m.xdut.xbias.xmmir2.msky130_fd_pr__pfet_01v8[vds]
let op_feed_vdsat[2] = @m.xdut.xbias.xmmir2.msky130_fd_pr__pfet_01v8[vdsat]
let op_feed_vds[3] = @m.xdut.xbias.xmcasc2.msky130_fd_pr__pfet_01v8[vds]
let op_feed_vdsat[3] = @m.xdut.xbias.xmcasc2.msky130_fd_pr__pfet_01v8[vdsat]
let op_feed_vds[4] = @m.xdut.xbias.xmmirdac.msky130_fd_pr__pfet_01v8[vds]
let op_feed_vdsat[4] = @m.xdut.xbias.xmmirdac.msky130_fd_pr__pfet_01v8[vdsat]
let op_feed_vds[5] = @m.xdut.xbias.xmcascdac.msky130_fd_pr__pfet_01v8[vds]
let op_feed_vdsat[5] = @m.xdut.xbias.xmcascdac.msky130_fd_pr__pfet_01v8[vdsat]
let op_feed_vds[6] = @m.xdut.xbias.xmmirtrack.msky130_fd_pr__pfet_01v8[vds]
let op_feed_vdsat[6] = @m.xdut.xbias.xmmirtrack.msky130_fd_pr__pfet_01v8[vdsat]
let op_feed_vds[7] = @m.xdut.xbias.xmcasctrack.msky130_fd_pr__pfet_01v8[vds]
let op_feed_vdsat[7] = @m.xdut.xbias.xmcasctrack.msky130_fd_pr__pfet_01v8[vdsat]
let op_feed_vds[8] = @m.xdut.xbias.xmmircas.msky130_fd_pr__pfet_01v8[vds]
let op_feed_vdsat[8] = @m.xdut.xbias.xmmircas.msky130_fd_pr__pfet_01v8[vdsat]
let op_feed_vds[9] = @m.xdut.xbias.xmcasccas.msky130_fd_pr__pfet_01v8[vds]
let op_feed_vdsat[9] = @m.xdut.xbias.xmcasccas.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.include kobnc_op.ctl
