* Sweep point at one frequency
.control
* find the point within one part in a million
let point_index = 0
let point_match = abs(real(frequency) - point_freq) le 1e-6*abs(point_freq)
if point_freq le 0 or vecmax(point_match) eq 0
  echo "no figure: point: the sweep has no point at $&point_freq Hz"
  set meas_error
else
  let point_index = vecmax(point_match*vector(length(frequency)))
end
.endc
