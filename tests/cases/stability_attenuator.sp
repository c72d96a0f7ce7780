Stability of a resistive pad
* 27 ohm in series, 56 ohm to ground, 39 ohm to p, 22 ohm from n to ground
* expect k_min 8.1773 0.002
* expect mu_min 6.2193 0.002
ra a m 27
rm m 0 56
rp m p 39
rn n 0 22

* port 1, 50 ohm
vport1 port1 0 dc 0 ac 1
rport1 port1 a 50

* port 2, 100 ohm differential from equal and opposite halves
vport2 drive 0 dc 0 ac 0
edrivep drivep 0 drive 0 0.5
edriven driven 0 drive 0 -0.5
rtermp drivep p 50
rtermn driven n 50
.control
set num_threads=1
ac dec 10 1e7 2e10
set drive1 = $curplot
let stability_port1_drive1 = v(a)
let stability_port2_drive1 = v(p) - v(n)
let stability_source1 = v(port1)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac dec 10 1e7 2e10
let stability_port1_drive1 = {$drive1}.stability_port1_drive1
let stability_port2_drive1 = {$drive1}.stability_port2_drive1
let stability_source1 = {$drive1}.stability_source1
let stability_port1_drive2 = v(a)
let stability_port2_drive2 = v(p) - v(n)
let stability_source2 = v(drivep) - v(driven)
let stability_ohm1 = 50
let stability_ohm2 = 100
.endc
.include ../../bench/measure/stability.ctl
.control
if $?meas_error
  echo "no figure: no figures"
else
  echo "k_min = $&stability_k_min"
  echo "mu_min = $&stability_mu_min"
end
.endc
.end
