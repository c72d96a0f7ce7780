Stability with only port 1 driven
* expect-error stability: the run driving port 2 is missing
* absent k_min
* absent mu_min
ra a m 27
rm m 0 56
rp m p 39
rn n 0 22

* port 1, 50 ohm
vport1 port1 0 dc 0 ac 1
rport1 port1 a 50

* port 2 terminated, never driven
rtermp p 0 50
rtermn n 0 50
.control
set num_threads=1
ac dec 10 1e7 2e10
let stability_port1_drive1 = v(a)
let stability_port2_drive1 = v(p) - v(n)
let stability_source1 = v(port1)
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
