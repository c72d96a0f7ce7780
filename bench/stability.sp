kobnc two-port stability
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice

* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply
vdd vdd 0 {vdd}

* port 1, 50 ohm at the pad
vport1 port1 0 dc 0 ac 1
rport1 port1 rf_in 50

* port 2, 100 ohm differential from equal and opposite halves, blocked at DC
vport2 drive 0 dc 0 ac 0
edrivep drivep 0 drive 0 0.5
edriven driven 0 drive 0 -0.5
rtermp drivep termp 50
rtermn driven termn 50
cblockp termp outp 1u
cblockn termn outn 1u

.include operating_point.ctl
.control
* drive port 1
ac dec 100 1e7 2e10
set drive1 = $curplot
let stability_port1_drive1 = v(rf_in)
let stability_port2_drive1 = v(outp) - v(outn)
let stability_source1 = v(port1)

* drive port 2
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac dec 100 1e7 2e10
let stability_port1_drive1 = {$drive1}.stability_port1_drive1
let stability_port2_drive1 = {$drive1}.stability_port2_drive1
let stability_source1 = {$drive1}.stability_source1
let stability_port1_drive2 = v(rf_in)
let stability_port2_drive2 = v(outp) - v(outn)
let stability_source2 = v(drivep) - v(driven)
let stability_ohm1 = 50
let stability_ohm2 = 100
.endc
.include measure/stability.ctl
.control
* report
if $?meas_error
  echo "no figure: stability: no figures, see the errors above"
else
  echo "k_min = $&stability_k_min"
  echo "mu_min = $&stability_mu_min"
end
.endc
.end
