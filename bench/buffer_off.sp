kobnc buffer off into grounded loads
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice

* tester pins each 50 ohm to ground
rtesterp bufp 0 50
rtestern bufn 0 50

* supply and source at rest
vdd vdd 0 {vdd}
vsource src 0 dc 0
rsource src rf_in 50

.include operating_point.ctl
.control
* current into the two loads and from the supply
let load_ua = (abs(v(bufp)) + abs(v(bufn)))/50*1e6
let supply_ma = abs(i(vdd))*1e3

* report
if $?meas_error
  echo "no figure: buffer_off: no figures, see the errors above"
else
  echo "load_ua = $&load_ua"
  echo "supply_ma = $&supply_ma"
end
.endc
.end
