* DC operating point of the macro
.control
set num_threads=1
op
let op_reference = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let op_cg = i(l.xdut.xlp1.ls)
let op_cs = i(l.xdut.xlp2.ls)
.endc
.include kobnc_op.ctl
