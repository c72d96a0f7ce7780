* Worst value over a band
.control
* check the inputs
let band_freq = real(frequency)
let band_cover = (vecmin(band_freq) le band_low*(1+1e-9)) and (vecmax(band_freq) ge band_high*(1-1e-9))
if band_cover eq 0
  echo "no figure: band: the sweep does not span the band"
  set meas_error
end
if abs(band_sign) ne 1
  echo "no figure: band: band_sign must be 1 (greatest) or -1 (least)"
  set meas_error
end

* mask the points outside the band
let band_inside = (band_freq ge band_low*(1-1e-9)) and (band_freq le band_high*(1+1e-9))
let band_result = band_sign*vecmax(band_sign*real(band_value) - 1e30*(1 - band_inside))
.endc
