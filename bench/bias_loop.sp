kobnc bias reference with its loop broken at pgate
.include ../spice/coil.spice
.include ../spice/kobnc.spice
.include fixture.spice
.include pins_static.spice

* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply and 50 ohm source
vdd vdd 0 {vdd}
vsource src 0 dc 0
rsource src rf_in 50

* break the loop
* vforce holds the pfet mirror gates. The reference's own devices still draw their current
* from pgate, so vforce carries the difference between the current the loop returns
* and the current it is forced to carry, and the loop holds wherever that is zero.
vforce xdut.xbias.pgate 0 0

* hold the start-up off for the first sweep
skick xdut.xbias.kick 0 kick_hold 0 kick_switch
vkick kick_hold 0 1
.model kick_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.csparam vdd_sweep = {vdd}

.control
set num_threads=1
save i(vforce) @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
let sweep_step = 2m
let sweep_points = floor(vdd_sweep/sweep_step + 0.5) + 1
let threshold = 0.01*50u

* start from values that no working loop gives
let loop_points = -1
let loop_current = 0
let startup_points = -1
let startup_kick = 0
let startup_share = 1
let pass = 0

* sweep the loop alone, then with the start-up free
repeat 2
  let pass = pass + 1
  if pass eq 2
    alter vkick dc = 0
  end
  dc vforce 0 $&vdd_sweep $&sweep_step
  set sweep_plot = $curplot
  strcmp plot_order $sweep_plot "const"
  if $plot_order eq 0
    echo "bias_loop: pass $&pass made no sweep"
    set sweep_failed
  else
    let net = i(vforce)
    let reference = @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
    let startup = @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
    let swept = length(net)
    if swept ne sweep_points
      echo "bias_loop: pass $&pass swept $&swept of $&sweep_points points"
      set sweep_failed
      let swept = 0
    end

    * count the sign changes, ignoring the zero state only while the start-up is held off
    let least_current = threshold
    if pass eq 2
      let least_current = 0
    end
    let crossings = 0
    let crossing_current = 0
    let crossing_share = 1
    let dead_kick = 0
    let index = 1
    repeat $&sweep_points
      if index lt swept
        let before = net[index - 1]
        let after = net[index]
        if before*after lt 0 and reference[index] gt least_current
          let crossings = crossings + 1
          let fraction = before/(before - after)
          let crossing_current = reference[index - 1] + fraction*(reference[index] - reference[index - 1])
          let crossing_share = abs(startup[index])/abs(reference[index])
        end
      end
      let index = index + 1
    end
    if swept gt 0
      let dead_kick = abs(startup[swept - 1])
    end

    * count the dead loop too, unless the start-up pulls pgate there
    if pass eq 2 and swept gt 0
      if abs(net[swept - 1]) lt threshold
        echo "bias_loop: the dead loop holds with the start-up free"
        let crossings = crossings + 1
      end
    end
    echo "bias_loop: pass $&pass, $&crossings crossing(s), the last at $&crossing_current A"
    set found_crossings = $&crossings
    set found_current = $&crossing_current
    set found_share = $&crossing_share
    set found_kick = $&dead_kick

    * keep the figures of this pass
    setplot const
    if pass eq 1
      let loop_points = $found_crossings
      let loop_current = $found_current
    else
      let startup_points = $found_crossings
      let startup_share = $found_share
      let startup_kick = $found_kick
    end
    destroy $sweep_plot
  end
end

* report
if $?sweep_failed
  echo "no figure: bias_loop: the sweep did not complete"
else
  let reference_ua = loop_current*1e6
  let startup_kick_ua = startup_kick*1e6
  let startup_share_pct = startup_share*100
  echo "operating_points = $&loop_points"
  if loop_points eq 1
    echo "reference_ua = $&reference_ua"
  else
    echo "bias_loop: no single operating point, so no reference current"
  end
  echo "startup_points = $&startup_points"
  echo "startup_kick_ua = $&startup_kick_ua"
  if startup_points eq 1
    echo "startup_share_pct = $&startup_share_pct"
  end
end
.endc
.end
