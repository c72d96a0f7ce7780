kobnc third-order coefficient against the V_pd code
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice

* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply and a 1.0 GHz tone from 50 ohm
.param tone_emf = 2m
vdd vdd 0 {vdd}
vsource src 0 dc 0 sin(0 {tone_emf} 1e9) ac 1
rsource src rf_in 50

.include operating_point.ctl
.control
* network response from the pad at the tone and at its third harmonic
ac lin 3 1e9 3e9
let response = mag((v(outp) - v(outn))/v(rf_in))
let response_tone = response[0]
let response_third = response[2]
echo "response $&response_tone $&response_third"
destroy all

* Hold a fixed 2 ps step with tight tolerances, because a3 shows as a change of under 1% in the gain.
* Each reset drops the tolerances, so they are set again after it.

* sweep pd_off (state -1), then every code, each over five tone levels
if $?meas_error
  echo "no figure: a3: no sweep, see the errors above"
  quit
end
foreach state -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $state lt 0
    alterparam pd_off_level = 1
    alterparam pd_code = 0
  else
    alterparam pd_off_level = 0
    alterparam pd_code = $state
  end
  foreach level -35 -30 -25 -20 -15
    * set the EMF for the available power
    let emf = 2*sqrt(50*2*1e-3*10^($level/10))
    alterparam tone_emf = $&emf
    reset
    option reltol=1e-5 abstol=1e-13 vntol=1e-8
    tran 2p 15n 0 2p

    * correlate the pad and the differential output from 10 to 15 ns
    let tone_omega = 2*pi*1e9
    let in_cos = v(rf_in)*cos(tone_omega*time)
    let in_sin = v(rf_in)*sin(tone_omega*time)
    let out_cos = (v(outp) - v(outn))*cos(tone_omega*time)
    let out_sin = (v(outp) - v(outn))*sin(tone_omega*time)
    * start from a sentinel, since a failed meas keeps the old value
    let in_c = 1e30
    let in_s = 1e30
    let out_c = 1e30
    let out_s = 1e30
    meas tran in_c integ in_cos from=10n to=15n
    meas tran in_s integ in_sin from=10n to=15n
    meas tran out_c integ out_cos from=10n to=15n
    meas tran out_s integ out_sin from=10n to=15n
    * third harmonic, 15 periods in the window
    let out_cos3 = (v(outp) - v(outn))*cos(3*tone_omega*time)
    let out_sin3 = (v(outp) - v(outn))*sin(3*tone_omega*time)
    let out_c3 = 1e30
    let out_s3 = 1e30
    meas tran out_c3 integ out_cos3 from=10n to=15n
    meas tran out_s3 integ out_sin3 from=10n to=15n
    if in_c eq 1e30 or in_s eq 1e30 or out_c eq 1e30 or out_s eq 1e30
      * the fit refuses this short line as garbled
      echo "phasor $state $level failed"
    else
      echo "phasor $state $level $&in_c $&in_s $&out_c $&out_s"
    end
    if out_c3 eq 1e30 or out_s3 eq 1e30
      echo "harmonic $state $level failed"
    else
      echo "harmonic $state $level $&out_c3 $&out_s3"
    end
    destroy all
  end
end
.endc
.end
