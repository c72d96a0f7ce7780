kobnc source DC conditions
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice

* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply and noiseless 50 ohm source
vdd vdd 0 {vdd}
vsource src 0 dc 0 ac 1
rsource src board 50 noisy=0

* series DC block on the board
* The 10 nF block is under 0.06 ohm at 0.3 GHz. Its bypass shorts it except
* in the condition that opens the source's DC path.
.param block_ohm = 1e-3
cblock board rf_in 10n
rblock board rf_in {block_ohm} noisy=0

* shunt to ground on the board
* An ideal 10 uH with 3 ohm in series, as a real board part has it, since the
* coil model's split loss would give 10 uH about 3.9 kohm. Its resistor is
* left at 1e12 ohm except in the grounded condition.
.param shunt_ohm = 1e12
lshunt rf_in shunt_mid 10u
rshunt shunt_mid 0 {shunt_ohm}

.control
* results of each condition
* Make these before the first analysis, so they sit in the constant plot and
* every later plot can reach them.
let condition = 0
let condition_gain = vector(4)*0
let condition_s11 = vector(4)*0
let condition_nf = vector(4)*0
let condition_cg = vector(4)*0
let condition_rf_in = vector(4)*0

* run the 50 ohm path, the DC block, the grounded shunt and Lin at 2 ohm
while condition lt 4
  alterparam block_ohm = 1e-3
  alterparam shunt_ohm = 1e12
  alterparam lin_rdc = 0
  if condition eq 0
    echo "source: 50 ohm DC path beside Lin"
  end
  if condition eq 1
    alterparam block_ohm = 1e12
    echo "source: series DC block"
  end
  if condition eq 2
    alterparam shunt_ohm = 3
    echo "source: 10 uH and 3 ohm from rf_in to ground"
  end
  if condition eq 3
    alterparam lin_rdc = 2
    echo "source: Lin at 2 ohm DC resistance"
  end
  reset
.endc
.include operating_point.ctl
.control
  * CG branch and pad DC
  let condition_cg[condition] = abs(op_cg)
  let rf_in_dc = v(rf_in)
  let condition_rf_in[condition] = rf_in_dc
  echo "source: CG branch $&op_cg A, rf_in at $&rf_in_dc V"

  * sweep the band in 10 MHz steps
  ac lin 291 0.1e9 3e9
  let band_low = 0.3e9
  let band_high = 2.5e9

  * differential gain from the pad
  let band_value = vdb(outp, outn) - vdb(rf_in)
  let band_sign = -1
.endc
.include measure/band.ctl
.control
  let condition_gain[condition] = band_result

  * reflection at the pad
  let s11_pad = v(rf_in)
  let s11_source = v(src)
.endc
.include measure/s11.ctl
.control
  let band_value = s11_db
  let band_sign = 1
.endc
.include measure/band.ctl
.control
  let condition_s11[condition] = band_result

  * refer the differential output noise to the source
  noise v(outp, outn) vsource lin 221 0.3e9 2.5e9
  setplot previous
  let nf_input_noise = inoise_spectrum
  let nf_source_ohm = 50
.endc
.include measure/nf.ctl
.control
  let band_value = nf_db
  let band_low = 0.3e9
  let band_high = 2.5e9
  let band_sign = 1
.endc
.include measure/band.ctl
.control
  let condition_nf[condition] = band_result
  let gain = condition_gain[condition]
  let s11 = condition_s11[condition]
  echo "source: gain $&gain dB, S11 $&s11 dB, NF $&band_result dB"
  let condition = condition + 1
end

* report
if $?meas_error
  echo "no figure: source: no figures, see the errors above"
else
  let index = 0
  foreach name path dcblock grounded coil
    let gain = condition_gain[index]
    let s11 = condition_s11[index]
    let nf = condition_nf[index]
    let cg = condition_cg[index]*1e3
    let rf_in_dc = condition_rf_in[index]*1e3
    echo "gain_{$name}_db = $&gain"
    echo "s11_{$name}_db = $&s11"
    echo "nf_{$name}_db = $&nf"
    echo "cg_{$name}_ma = $&cg"
    echo "rfin_{$name}_mv = $&rf_in_dc"
    let index = index + 1
  end

  * worst over the four, the CG shift against the 50 ohm path
  let gain_min_db = vecmin(condition_gain)
  let s11_max_db = vecmax(condition_s11)
  let nf_max_db = vecmax(condition_nf)
  let cg_shift_pct = 100*vecmax(abs(condition_cg/condition_cg[0] - 1))
  echo "gain_min_db = $&gain_min_db"
  echo "s11_max_db = $&s11_max_db"
  echo "nf_max_db = $&nf_max_db"
  echo "cg_shift_pct = $&cg_shift_pct"
end
.endc
.end
