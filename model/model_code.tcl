# Post-distortion scale against the V_pd code

source [file join [file dirname [info script]] .. bench common.tcl]

# V_pd falls between the sweep's points, so its window is lopsided and a cubic fit
# takes in part of the x^4 term, which shows as a 0.5% zigzag from code to code.
# A fifth-order fit over 10 mV either side takes out x^4 and x^5, and agrees with
# fits over 5 and 20 mV, and of seventh order, within 1e-5.
set code_half_width 10e-3
set code_order 5

# Mpd's copy is swept over this gate range
set code_sweep {0.25 0.75 0.5e-3}

# temperature from the header's .temp line
proc header_temperature {header} {
    if {![file exists $header]} {
        error "model_code: no header $header"
    }
    set handle [open $header]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase {^\.temp\s+(\S+)\s*$} $text -> temperature] || ![is_number $temperature]} {
        error "model_code: no .temp line in $header"
    }
    return $temperature
}

# Mpd's instance line from the core schematic, nodes taken off
proc mpd_device {root} {
    set path [file join $root spice kobnc_core.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^XMpd\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__nfet_01v8\s.*\S)\s*$} $text -> device]} {
        error "model_code: no XMpd line in spice/kobnc_core.spice"
    }
    return $device
}

# deck: every code's operating point, then a lone Mpd swept at the held code's drain voltage
# The macro falls back to true gmin stepping at every point of a dc sweep (about
# 1 s each), so the copy is swept in a second circuit of its own, built by
# circbyline after the codes have run.
proc code_deck {root header netlist} {
    global code_sweep
    set held_code [read_held_code $root]
    set temperature [header_temperature $header]
    set device [mpd_device $root]
    lassign $code_sweep start stop step
    set points [expr {round(($stop - $start) / $step) + 1}]

    set text "kobnc V_pd codes and the post-distortion device\n"
    append text [macro_includes $root $header $netlist]
    append text {
* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply and a quiet 50 ohm source
vdd vdd 0 {vdd}
vsource src 0 dc 0
rsource src rf_in 50 noisy=0

.control
set num_threads=1
set numdgt=15
set width=1000
}
    append text "echo \"temperature $temperature\"\n"

    # read each code's V_pd and outn
    for {set code 0} {$code < 16} {incr code} {
        append text "
* code $code
alterparam pd_off_level = 0
alterparam pd_code = $code
reset
op
let code_point = vector(3)*0 + 1e30
let code_point\[0\] = $code
let code_point\[1\] = v(xdut.vpd)
let code_point\[2\] = v(outn)
if code_point\[1\] eq 1e30 or code_point\[2\] eq 1e30
  echo \"no figure: model_code: no operating point at code $code\"
else
  print line code_point
end
"
        # One sweep serves every code, because Mpd draws at most 0.1 mA against M2's
        # 7.5 mA through R2, and outn moves by under 5 mV over the codes.
        if {$code == $held_code} {
            append text "if code_point\[2\] ne 1e30\n  let drain_point = code_point\[2\]\n  set drain_level = \$&drain_point\nend\n"
        }
        append text "destroy all\n"
    }

    # sweep the copy's gate
    append text "
* lone copy of Mpd, drain at the held code's outn
if \$?drain_level
  circbyline * lone copy of Mpd
  circbyline .include $header
  circbyline vcopy_gate copy_gate 0 dc $start
  circbyline vcopy_drain copy_drain 0 dc \$drain_level
  circbyline XMcopy copy_drain copy_gate 0 0 $device
  circbyline .end
  let sweep_count = 0
  dc vcopy_gate $start $stop $step
  let sweep_vg = v(copy_gate)
  let sweep_id = -i(vcopy_drain)
  let sweep_count = length(sweep_id)
  if sweep_count < $points
    echo \"no figure: model_code: the gate sweep stopped short\"
  else
    echo \"drain \$drain_level\"
    let sweep_point = vector(2)
    let index = 0
    while index < sweep_count
      let sweep_point\[0\] = sweep_vg\[index\]
      let sweep_point\[1\] = sweep_id\[index\]
      print line sweep_point
      let index = index + 1
    end
  end
else
  echo \"no figure: model_code: no drain level from the held code\"
end
.endc
.end
"
    return $text
}

# Taylor coefficients of Id about center, from a least-squares polynomial over center +- half_width
proc polynomial_fit {gates currents center half_width order} {
    set size [expr {$order + 1}]
    set bases {}
    set values {}
    foreach gate $gates current $currents {
        set u [expr {($gate - $center) / $half_width}]
        if {abs($u) > 1.0 + 1e-9} {
            continue
        }
        set powers {}
        set power 1.0
        for {set i 0} {$i < $size} {incr i} {
            lappend powers $power
            set power [expr {$power * $u}]
        }
        lappend bases $powers
        lappend values $current
    }
    if {[llength $values] < $size + 2} {
        error "model_code: too few sweep points around [format %.4f $center] V"
    }
    if {[catch {least_squares $bases $values} solved]} {
        error "model_code: a singular fit"
    }
    set coefficients {}
    set scale 1.0
    foreach value $solved {
        lappend coefficients [expr {$value / $scale}]
        set scale [expr {$scale * $half_width}]
    }
    return $coefficients
}

# read the run's temperature, code lines and sweep
proc read_code_log {logpath} {
    if {![file exists $logpath]} {
        error "model_code: no log $logpath"
    }
    set handle [open $logpath]
    set text [read $handle]
    close $handle
    set result [dict create codes [dict create] gates {} currents {}]
    foreach line [split $text \n] {
        if {[string match "no figure:*" $line]} {
            error "model_code: the run reported: $line"
        }
        if {[regexp {^temperature\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 2 || ![is_number [lindex $fields 1]]} {
                error "model_code: garbled line: $line"
            }
            dict set result temperature [lindex $fields 1]
            continue
        }
        if {![regexp {^(code_point|sweep_point)\s*=} $line -> kind]} {
            continue
        }
        if {![regexp {^\S+\s*=\s*\((.*)\)\s*$} $line -> inside]} {
            error "model_code: garbled line: $line"
        }
        set fields [regexp -all -inline {\S+} $inside]
        if {![all_numbers $fields]} {
            error "model_code: garbled line: $line"
        }
        if {$kind eq "code_point"} {
            if {[llength $fields] != 3} {
                error "model_code: garbled line: $line"
            }
            lassign $fields code vpd outn
            if {$code != round($code) || $code < 0 || $code > 15} {
                error "model_code: garbled line: $line"
            }
            set code [expr {int(round($code))}]
            if {[dict exists $result codes $code]} {
                error "model_code: code $code appears twice"
            }
            dict set result codes $code [dict create vpd [expr {double($vpd)}] outn [expr {double($outn)}]]
        } else {
            if {[llength $fields] != 2} {
                error "model_code: garbled line: $line"
            }
            dict lappend result gates [expr {double([lindex $fields 0])}]
            dict lappend result currents [expr {double([lindex $fields 1])}]
        }
    }
    if {![dict exists $result temperature]} {
        error "model_code: no temperature line in $logpath"
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $result codes $code]} {
            error "model_code: no code $code in $logpath"
        }
    }
    return $result
}

# V_pd, g3, scale and inversion coefficient of every code, against the held code
proc code_scales {logpath held_code} {
    global code_half_width code_order
    set data [read_code_log $logpath]
    set gates [dict get $data gates]
    set currents [dict get $data currents]

    # check the sweep
    set count [llength $gates]
    if {$count < 4 * ($code_order + 1)} {
        error "model_code: the gate sweep is too short ($count points)"
    }
    set previous ""
    foreach gate $gates current $currents {
        if {$previous ne "" && $gate <= $previous} {
            error "model_code: the gate sweep is not increasing at [format %.4f $gate] V"
        }
        if {$current <= 0} {
            error "model_code: a drain current at or below zero at [format %.4f $gate] V"
        }
        set previous $gate
    }
    set low [lindex $gates 0]
    set high [lindex $gates end]
    if {$high - $low < 4 * $code_half_width} {
        error "model_code: the gate sweep is too short ([format %.4f $low] to [format %.4f $high] V)"
    }
    if {$held_code ni [dict keys [dict get $data codes]]} {
        error "model_code: no held code $held_code"
    }

    # slope factor from the sweep's largest gm/Id
    set thermal [expr {1.380649e-23 * ([dict get $data temperature] + 273.15) / 1.602176634e-19}]
    set largest 0.0
    for {set center [expr {$low + $code_half_width}]} {$center <= $high - $code_half_width + 1e-12} \
        {set center [expr {$center + $code_half_width / 2.0}]} {
        set fit [polynomial_fit $gates $currents $center $code_half_width $code_order]
        set largest [expr {max($largest, [lindex $fit 1] / [lindex $fit 0])}]
    }
    if {$largest <= 0} {
        error "model_code: the drain current does not rise with the gate"
    }
    set slope [expr {1.0 / ($largest * $thermal)}]

    # fit each code's V_pd
    set result [dict create slope_factor $slope thermal_voltage $thermal codes [dict create]]
    dict for {code point} [dict get $data codes] {
        set vpd [dict get $point vpd]
        if {$vpd - $code_half_width < $low - 1e-9 || $vpd + $code_half_width > $high + 1e-9} {
            error "model_code: V_pd of code $code ([format %.4f $vpd] V) is outside the sweep\
                   ([format %.4f $low] to [format %.4f $high] V, less [expr {$code_half_width * 1e3}] mV)"
        }
        set fit [polynomial_fit $gates $currents $vpd $code_half_width $code_order]
        set ratio [expr {[lindex $fit 1] / [lindex $fit 0] / $largest}]
        if {$ratio <= 0} {
            error "model_code: no gm at code $code"
        }
        # The EKV relation gm n Ut / Id = 2 / (1 + sqrt(1 + 4 IC)), inverted.
        set ic [expr {max(0.0, ((2.0 / $ratio - 1.0) ** 2 - 1.0) / 4.0)}]
        dict set result codes $code [dict create vpd $vpd outn [dict get $point outn] \
            id [lindex $fit 0] g3 [lindex $fit 3] ic $ic]
    }

    # scale every code by the held code's g3
    set held_g3 [dict get $result codes $held_code g3]
    if {$held_g3 == 0} {
        error "model_code: g3 is zero at the held code"
    }
    for {set code 0} {$code < 16} {incr code} {
        dict set result codes $code scale [expr {[dict get $result codes $code g3] / $held_g3}]
    }
    return $result
}
