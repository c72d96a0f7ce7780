kobnc whole circuit from power-up
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include twins.spice

* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* timeline, s
.param t_ramp = 10u
.param t_settled = 12u
.param t_vpd = 12.5u
.param t_sense = 13.5u
.param t_copy = 14u
.param t_buffer = 14.04u
.param t_end = 14.2u
.csparam t_settled = {t_settled}
.csparam t_vpd = {t_vpd}
.csparam t_sense = {t_sense}
.csparam t_copy = {t_copy}
.csparam t_buffer = {t_buffer}
.csparam t_end = {t_end}

* supply ramp and code pins that follow it
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vcode0 code0_drive 0 pwl(0 0 {t_ramp} {vdd*(pd_code - 2*floor(pd_code/2))})
vcode1 code1_drive 0 pwl(0 0 {t_ramp} {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))})
vcode2 code2_drive 0 pwl(0 0 {t_ramp} {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))})
vcode3 code3_drive 0 pwl(0 0 {t_ramp} {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))})
vpdoff pd_off_drive 0 0

* bus steps 01, 10, 11, then 00, with 1 ns edges
vsel0 bus_sel0_drive 0 pwl(0 0 {t_settled} 0 {t_settled+1n} {vdd} {t_vpd} {vdd} {t_vpd+1n} 0
+ {t_sense} 0 {t_sense+1n} {vdd} {t_copy} {vdd} {t_copy+1n} 0)
vsel1 bus_sel1_drive 0 pwl(0 0 {t_vpd} 0 {t_vpd+1n} {vdd} {t_copy} {vdd} {t_copy+1n} 0)

* tester holds the bus at 0.9 V through 100 ohm while it reads the current copy
vholdctl holdctl 0 pwl(0 0 {t_sense} 0 {t_sense+1n} 1 {t_copy} 1 {t_copy+1n} 0)
vhold hold 0 0.9
shold abus holdmeter holdctl 0 tester_switch
vholdmeter holdmeter holdr 0
rhold holdr hold 100
.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* buffer on after the tone is measured; its sinks take about 80 ns to charge
vbuf buf_en_drive 0 pwl(0 0 {t_buffer} 0 {t_buffer+1n} {vdd})

* 1.0 GHz tone at -30 dBm available from 50 ohm
vsource src 0 dc 0 sin(0 20m 1e9 {t_copy})
rsource src rf_in 50

.control
set num_threads=1
save v(rf_in) v(outp) v(outn) v(bufp) v(bufn) v(abus) v(xdut.vpd) i(vdd) i(vholdmeter)
save l.xdut.xlp1.ls#branch l.xdut.xlp2.ls#branch
save @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xmcasc1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmcasc2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmdiode.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmdiode.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmdegen.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmdegen.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xtwin_m1.msky130_fd_pr__nfet_01v8[vds] @m.xtwin_m1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xtwin_m2.msky130_fd_pr__nfet_01v8[vds] @m.xtwin_m2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbias.xmmir1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmmir1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmcasc1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmcasc1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmmir2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmmir2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmcasc2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmcasc2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmmirdac.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmmirdac.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmcascdac.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmcascdac.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmmirtrack.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmmirtrack.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmcasctrack.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmcasctrack.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmmircas.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmmircas.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xbias.xmcasccas.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmcasccas.msky130_fd_pr__pfet_01v8[vdsat]
* Tighten the step control, since the default tolerances read the tone gain 0.7 dB high.
option trtol=1 reltol=1e-4 chgtol=1e-16
tran 0.1n $&t_end 0 50n

* settling of the reference
let settle_current = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let settle_startup = @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
let settle_design = 50u
let settle_final_time = t_copy
.endc
.include measure/settle.ctl
.control
* operating point once settled
* start from values that the check refuses, since a failed meas keeps the old value
let op_reference = 0
let op_startup = 1
let op_ib1 = 0
let op_ib2 = 0
let op_cg = 0
let op_cs = 0
meas tran op_reference find @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] at=$&t_settled
meas tran op_startup find @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] at=$&t_settled
meas tran op_ib1 find @m.xdut.xbias.xmcasc1.msky130_fd_pr__pfet_01v8[id] at=$&t_settled
meas tran op_ib2 find @m.xdut.xbias.xmcasc2.msky130_fd_pr__pfet_01v8[id] at=$&t_settled
meas tran op_cg find l.xdut.xlp1.ls#branch at=$&t_settled
meas tran op_cs find l.xdut.xlp2.ls#branch at=$&t_settled
let op_diode_vds = 0
let op_diode_vdsat = 1
let op_degen_vds = 0
let op_degen_vdsat = 1
let op_m1_vds = 0
let op_m1_vdsat = 1
let op_m2_vds = 0
let op_m2_vdsat = 1
meas tran op_diode_vds find @m.xdut.xbias.xmdiode.msky130_fd_pr__nfet_01v8[vds] at=$&t_settled
meas tran op_diode_vdsat find @m.xdut.xbias.xmdiode.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_settled
meas tran op_degen_vds find @m.xdut.xbias.xmdegen.msky130_fd_pr__nfet_01v8[vds] at=$&t_settled
meas tran op_degen_vdsat find @m.xdut.xbias.xmdegen.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_settled
meas tran op_m1_vds find @m.xtwin_m1.msky130_fd_pr__nfet_01v8[vds] at=$&t_settled
meas tran op_m1_vdsat find @m.xtwin_m1.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_settled
meas tran op_m2_vds find @m.xtwin_m2.msky130_fd_pr__nfet_01v8[vds] at=$&t_settled
meas tran op_m2_vdsat find @m.xtwin_m2.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_settled

* bias outputs headroom, in the order kobnc_op.ctl names them
let op_feed_vds = vector(10)*0
let op_feed_vdsat = vector(10)*0 + 1
let feed_vds = 0
let feed_vdsat = 1
meas tran feed_vds find @m.xdut.xbias.xmmir1.msky130_fd_pr__pfet_01v8[vds] at=$&t_settled
meas tran feed_vdsat find @m.xdut.xbias.xmmir1.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_settled
let op_feed_vds[0] = feed_vds
let op_feed_vdsat[0] = feed_vdsat
let feed_vds = 0
let feed_vdsat = 1
meas tran feed_vds find @m.xdut.xbias.xmcasc1.msky130_fd_pr__pfet_01v8[vds] at=$&t_settled
meas tran feed_vdsat find @m.xdut.xbias.xmcasc1.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_settled
let op_feed_vds[1] = feed_vds
let op_feed_vdsat[1] = feed_vdsat
let feed_vds = 0
let feed_vdsat = 1
meas tran feed_vds find @m.xdut.xbias.xmmir2.msky130_fd_pr__pfet_01v8[vds] at=$&t_settled
meas tran feed_vdsat find @m.xdut.xbias.xmmir2.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_settled
let op_feed_vds[2] = feed_vds
let op_feed_vdsat[2] = feed_vdsat
let feed_vds = 0
let feed_vdsat = 1
meas tran feed_vds find @m.xdut.xbias.xmcasc2.msky130_fd_pr__pfet_01v8[vds] at=$&t_settled
meas tran feed_vdsat find @m.xdut.xbias.xmcasc2.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_settled
let op_feed_vds[3] = feed_vds
let op_feed_vdsat[3] = feed_vdsat
let feed_vds = 0
let feed_vdsat = 1
meas tran feed_vds find @m.xdut.xbias.xmmirdac.msky130_fd_pr__pfet_01v8[vds] at=$&t_settled
meas tran feed_vdsat find @m.xdut.xbias.xmmirdac.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_settled
let op_feed_vds[4] = feed_vds
let op_feed_vdsat[4] = feed_vdsat
let feed_vds = 0
let feed_vdsat = 1
meas tran feed_vds find @m.xdut.xbias.xmcascdac.msky130_fd_pr__pfet_01v8[vds] at=$&t_settled
meas tran feed_vdsat find @m.xdut.xbias.xmcascdac.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_settled
let op_feed_vds[5] = feed_vds
let op_feed_vdsat[5] = feed_vdsat
let feed_vds = 0
let feed_vdsat = 1
meas tran feed_vds find @m.xdut.xbias.xmmirtrack.msky130_fd_pr__pfet_01v8[vds] at=$&t_settled
meas tran feed_vdsat find @m.xdut.xbias.xmmirtrack.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_settled
let op_feed_vds[6] = feed_vds
let op_feed_vdsat[6] = feed_vdsat
let feed_vds = 0
let feed_vdsat = 1
meas tran feed_vds find @m.xdut.xbias.xmcasctrack.msky130_fd_pr__pfet_01v8[vds] at=$&t_settled
meas tran feed_vdsat find @m.xdut.xbias.xmcasctrack.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_settled
let op_feed_vds[7] = feed_vds
let op_feed_vdsat[7] = feed_vdsat
let feed_vds = 0
let feed_vdsat = 1
meas tran feed_vds find @m.xdut.xbias.xmmircas.msky130_fd_pr__pfet_01v8[vds] at=$&t_settled
meas tran feed_vdsat find @m.xdut.xbias.xmmircas.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_settled
let op_feed_vds[8] = feed_vds
let op_feed_vdsat[8] = feed_vdsat
let feed_vds = 0
let feed_vdsat = 1
meas tran feed_vds find @m.xdut.xbias.xmcasccas.msky130_fd_pr__pfet_01v8[vds] at=$&t_settled
meas tran feed_vdsat find @m.xdut.xbias.xmcasccas.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_settled
let op_feed_vds[9] = feed_vds
let op_feed_vdsat[9] = feed_vdsat
.endc
.include kobnc_op.ctl
.control
* supply current, buffer and bus off
let idd_current = i(vdd)
let idd_from = t_settled - 0.5u
let idd_to = t_settled
.endc
.include measure/idd.ctl
.control
* bus readings at the end of each step
let bus_vpd = 0
let bus_vpd_node = 0
let bus_sense = 0
let bus_outp = 0
let bus_copy = 0
let bus_cs = 0
meas tran bus_vpd find v(abus) at=$&t_vpd
meas tran bus_vpd_node find v(xdut.vpd) at=$&t_vpd
meas tran bus_sense find v(abus) at=$&t_sense
meas tran bus_outp find v(outp) at=$&t_sense
meas tran bus_copy find i(vholdmeter) at=$&t_copy
meas tran bus_cs find l.xdut.xlp2.ls#branch at=$&t_copy
echo "bus: V_pd $&bus_vpd V at abus, $&bus_vpd_node V in the core"
echo "bus: CG drain $&bus_sense V at abus, $&bus_outp V at outp"
echo "bus: CS copy $&bus_copy A from abus, CS branch $&bus_cs A"
let bus_vpd_error_mv = abs(bus_vpd - bus_vpd_node)*1e3
let bus_sense_error_mv = abs(bus_sense - bus_outp)*1e3
let bus_copy_ratio = abs(bus_copy)/abs(bus_cs)*50
let window_value = bus_vpd_error_mv
let window_low = 0
let window_high = 10
set window_name = bus_vpd_error_mv
.endc
.include measure/window.ctl
.control
let window_value = bus_sense_error_mv
let window_high = 20
set window_name = bus_sense_error_mv
.endc
.include measure/window.ctl
.control
* the CS mirror runs at 1/50 of the CS branch
let window_value = bus_copy_ratio
let window_low = 0.7
let window_high = 1.3
set window_name = bus_copy_ratio
.endc
.include measure/window.ctl
.control

* tone through the LNA, then through the buffer
let tone_freq = 1e9
let tone_in = v(rf_in)
let tone_out = v(outp) - v(outn)
let tone_from = t_copy + 20n
let tone_to = t_buffer
.endc
.include measure/tone.ctl
.control
let gain_db = tone_gain_db
let tone_in = v(outp) - v(outn)
let tone_out = v(bufp) - v(bufn)
let tone_from = t_end - 30n
let tone_to = t_end - 10n
.endc
.include measure/tone.ctl
.control
let buffer_db = tone_gain_db
let window_value = buffer_db
let window_low = -12
let window_high = 0
set window_name = buffer_gain_db
.endc
.include measure/window.ctl
.control

* report
if $?meas_error
  echo "no figure: top: no figures, see the errors above"
else
  echo "settle_us = $&settle_us"
  echo "idd_ma = $&idd_ma"
  echo "buffer_gain_db = $&buffer_db"
  echo "bus_vpd_error_mv = $&bus_vpd_error_mv"
  echo "bus_sense_error_mv = $&bus_sense_error_mv"
  echo "bus_copy_ratio = $&bus_copy_ratio"
  if $?window_fail
    echo "top: gain_db withheld, since the buffer or a bus reading is outside its window"
  else
    echo "gain_db = $&gain_db"
  end

  * reference current for the datasheet
  set wr_singlescale
  set wr_vecnames
  let reference_current = settle_current
  wrdata top_curve.txt reference_current
end
.endc
.end
