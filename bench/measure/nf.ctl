* Noise figure from .noise
.control
* check the source resistance
if nf_source_ohm le 0
  echo "no figure: nf: the source resistance must be above zero"
  set meas_error
else
  * refer to a source at 290 K
  let nf_db = 10*log10(1 + nf_input_noise^2/(4*1.380649e-23*290*nf_source_ohm))
end
.endc
