* DC operating point of the macro
.control
set num_threads=1
op
let op_reference = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let op_startup = @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
let op_ib1 = @m.xdut.xbias.xmcasc1.msky130_fd_pr__pfet_01v8[id]
let op_ib2 = @m.xdut.xbias.xmcasc2.msky130_fd_pr__pfet_01v8[id]
let op_cg = i(l.xdut.xlp1.ls)
let op_cs = i(l.xdut.xlp2.ls)
.endc
.include kobnc_op.ctl
