* Input reflection from the pad voltage
.control
* check the source amplitude
if vecmin(mag(s11_source)) le 0
  echo "no figure: s11: the source amplitude must be above zero"
  set meas_error
else
  * reflect against the source resistance
  let s11_db = db(2*s11_pad/s11_source - 1)
end
.endc
