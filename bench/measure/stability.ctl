* Two-port stability from two driven runs
.control
* check that both runs are there
let stability_points = length(frequency)
let stability_drive1_points = 0
let stability_drive1_points = length(stability_port1_drive1) + 0*length(stability_port2_drive1) + 0*length(stability_source1)
let stability_drive2_points = 0
let stability_drive2_points = length(stability_port1_drive2) + 0*length(stability_port2_drive2) + 0*length(stability_source2)
let stability_s11 = 0*frequency
let stability_s21 = 0*frequency + 1
let stability_s12 = 0*frequency + 1
let stability_s22 = 0*frequency
if stability_drive1_points eq 0
  echo "no figure: stability: the run driving port 1 is missing"
  set meas_error
end
if stability_drive2_points eq 0
  echo "no figure: stability: the run driving port 2 is missing"
  set meas_error
end
if stability_drive1_points gt 0 and stability_drive2_points gt 0
  if stability_drive1_points ne stability_points or stability_drive2_points ne stability_points
    echo "no figure: stability: the two runs do not share the sweep"
    set meas_error
  else
    if vecmin(mag(stability_source1)) le 0 or vecmin(mag(stability_source2)) le 0 or stability_ohm1 le 0 or stability_ohm2 le 0
      echo "no figure: stability: the sources and port resistances must be above zero"
      set meas_error
    else
      * scatter parameters from the port voltages
      let stability_s11 = 2*stability_port1_drive1/stability_source1 - 1
      let stability_s21 = 2*stability_port2_drive1/stability_source1*sqrt(stability_ohm1/stability_ohm2)
      let stability_s12 = 2*stability_port1_drive2/stability_source2*sqrt(stability_ohm2/stability_ohm1)
      let stability_s22 = 2*stability_port2_drive2/stability_source2 - 1
    end
  end
end

* Rollett K and Edwards-Sinsky mu
let stability_delta = stability_s11*stability_s22 - stability_s12*stability_s21
let stability_loop = mag(stability_s12*stability_s21)
if vecmin(stability_loop) le 0
  echo "no figure: stability: the two-port has no transfer in one direction"
  set meas_error
  let stability_loop = 0*stability_loop + 1
end
let stability_k = (1 - mag(stability_s11)^2 - mag(stability_s22)^2 + mag(stability_delta)^2)/(2*stability_loop)
let stability_mu = (1 - mag(stability_s11)^2)/(mag(stability_s22 - stability_delta*conj(stability_s11)) + stability_loop)
let stability_k_min = vecmin(stability_k)
let stability_mu_min = vecmin(stability_mu)
.endc
