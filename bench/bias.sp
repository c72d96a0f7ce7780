kobnc operating point
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice

* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply and 50 ohm source
vdd vdd 0 {vdd}
vsource src 0 dc 0 ac 1
rsource src rf_in 50

.include operating_point.ctl
.control
* report
if $?meas_error
  echo "no figure: bias: no figures, see the errors above"
else
  let reference_ua = abs(op_reference)*1e6
  let cg_ratio = abs(op_cg)/abs(op_ib1)
  let cs_ratio = abs(op_cs)/abs(op_ib2)
  let cg_ma = abs(op_cg)*1e3
  let cs_ma = abs(op_cs)*1e3
  let pair_margin_mv = 1e3*(op_diode_vds - op_diode_vdsat)
  if op_degen_vds - op_degen_vdsat lt op_diode_vds - op_diode_vdsat
    let pair_margin_mv = 1e3*(op_degen_vds - op_degen_vdsat)
  end
  let m1_margin_mv = 1e3*(op_m1_vds - op_m1_vdsat)
  let m2_margin_mv = 1e3*(op_m2_vds - op_m2_vdsat)
  let bias_margin_mv = 1e3*op_bias_margin
  echo "reference_ua = $&reference_ua"
  echo "cg_ratio = $&cg_ratio"
  echo "cs_ratio = $&cs_ratio"
  echo "cg_ma = $&cg_ma"
  echo "cs_ma = $&cs_ma"
  echo "pair_margin_mv = $&pair_margin_mv"
  echo "m1_margin_mv = $&m1_margin_mv"
  echo "m2_margin_mv = $&m2_margin_mv"
  echo "bias_margin_mv = $&bias_margin_mv"
end
.endc
.end
