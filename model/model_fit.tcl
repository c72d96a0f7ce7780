#!/usr/bin/env tclsh
# Model coefficients from single-tone sweeps

source [file join [file dirname [info script]] .. bench common.tcl]

# complex numbers as {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br ** 2 + $bi ** 2}]
    if {$denominator <= 0} {
        error "model_fit: division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc cscale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

proc cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# phasor of a correlation over a window: 2/T times the integral of y exp(-j w t)
proc phasor {cosine sine window} {
    return [list [expr {2.0 * $cosine / $window}] [expr {-2.0 * $sine / $window}]]
}

# EMF of a 50 ohm source for an available power in dBm
proc source_emf {level} {
    return [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * 10 ** ($level / 10.0))}]
}

# read one state's log: the network response, the noise figure and the tone lines
proc read_fit_log {path} {
    if {![file exists $path]} {
        error "model_fit: no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result [dict create levels [dict create]]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            response {
                if {[llength $fields] != 7 || ![all_numbers [lrange $fields 1 end]]} {
                    error "model_fit: garbled line: $line"
                }
                set pairs {}
                foreach {re im} [lrange $fields 1 end] {
                    if {hypot($re, $im) <= 0} {
                        error "model_fit: a zero response in: $line"
                    }
                    lappend pairs [list $re $im]
                }
                dict set result response $pairs
            }
            nf_db {
                if {[llength $fields] != 3 || [lindex $fields 1] ne "=" || ![is_number [lindex $fields 2]]} {
                    error "model_fit: garbled line: $line"
                }
                dict set result nf_db [lindex $fields 2]
            }
            tone {
                if {[llength $fields] != 10 || ![all_numbers [lrange $fields 1 end]]} {
                    error "model_fit: garbled line: $line"
                }
                dict set result levels [lindex $fields 1] [lrange $fields 2 end]
            }
        }
    }
    foreach key {response nf_db} {
        if {![dict exists $result $key]} {
            error "model_fit: no $key line in $path"
        }
    }
    if {[dict size [dict get $result levels]] == 0} {
        error "model_fit: no tone lines in $path"
    }
    return $result
}

# harmonics of one level over a window, referred to the pad tone's phase
# pad: amplitude X; ratio: X over the source EMF; gain: the fundamental over the pad;
# second, third: harmonic phasors for a pad tone of zero phase
proc harmonics {log level window} {
    if {![dict exists $log levels $level]} {
        error "model_fit: no tone at $level dBm"
    }
    lassign [dict get $log levels $level] in_c in_s c1 s1 c2 s2 c3 s3
    set pad [phasor $in_c $in_s $window]
    set amplitude [cabs $pad]
    if {$amplitude <= 0} {
        error "model_fit: no tone at the pad at $level dBm"
    }
    set unit [cscale $pad [expr {1.0 / $amplitude}]]
    set result [dict create pad $amplitude ratio [expr {$amplitude / [source_emf $level]}]]
    dict set result gain [cdiv [phasor $c1 $s1 $window] $pad]
    dict set result second [cdiv [phasor $c2 $s2 $window] [cmul $unit $unit]]
    dict set result third [cdiv [phasor $c3 $s3 $window] [cmul $unit [cmul $unit $unit]]]
    return $result
}

# input-referred coefficient ratios a2/a1 and a3/a1 from the harmonics
# A harmonic made at the input leaves through the response at its own frequency:
# Y2 = H(2w) (a2/a1) X^2 / 2 and Y3 = H(3w) (a3/a1) X^3 / 4.
proc second_ratio {second response amplitude} {
    return [cscale [cdiv $second [lindex $response 1]] [expr {2.0 / $amplitude ** 2}]]
}

proc third_ratio {third response amplitude} {
    return [cscale [cdiv $third [lindex $response 2]] [expr {4.0 / $amplitude ** 3}]]
}

# fundamental and pad phasors of one level over the source EMF
# The source is E sin(wt), whose phasor is -j E.
proc emf_gains {log level window} {
    if {![dict exists $log levels $level]} {
        error "model_fit: no tone at $level dBm"
    }
    lassign [dict get $log levels $level] in_c in_s c1 s1
    set emf [list 0.0 [expr {-[source_emf $level]}]]
    return [list [cdiv [phasor $c1 $s1 $window] $emf] [cdiv [phasor $in_c $in_s $window] $emf]]
}

# values at u = 0 and slopes of g(u) = g0 + g1 u + g2 u^2 through three points (Newton's form)
proc quadratic_through {points} {
    if {[llength $points] != 3} {
        error "model_fit: the compression needs exactly three levels"
    }
    lassign $points first second third
    lassign $first u0 y0
    lassign $second u1 y1
    lassign $third u2 y2
    if {$u0 == $u1 || $u1 == $u2 || $u0 == $u2} {
        error "model_fit: two levels have the same amplitude"
    }
    set d01 [cscale [cadd $y1 [cscale $y0 -1.0]] [expr {1.0 / ($u1 - $u0)}]]
    set d12 [cscale [cadd $y2 [cscale $y1 -1.0]] [expr {1.0 / ($u2 - $u1)}]]
    set g2 [cscale [cadd $d12 [cscale $d01 -1.0]] [expr {1.0 / ($u2 - $u0)}]]
    set g1 [cadd $d01 [cscale $g2 [expr {-($u0 + $u1)}]]]
    set g0 [cadd [cadd $y0 [cscale $g1 [expr {-$u0}]]] [cscale $g2 [expr {-$u0 * $u0}]]]
    return [list $g0 $g1 $g2]
}

# pad-referred a3/a1, the small-signal pad ratio and a1 from the fundamental's compression
# The gain from the source EMF E to the output is G(E) = G0 (1 + 3/4 (a3/a1) r^2 E^2 + ...), with
# r the pad's small-signal share of E. The compression is read against E, not against the pad
# voltage, because the pad carries its own third-order part, which the two-tone products carry
# too but the third harmonic weighs otherwise.
proc compression_ratio {log levels window} {
    set gains {}
    set pads {}
    foreach level $levels {
        lassign [emf_gains $log $level $window] gain pad
        set u [expr {[source_emf $level] ** 2}]
        lappend gains [list $u $gain]
        lappend pads [list $u $pad]
    }
    lassign [quadratic_through $gains] g0 g1
    set ratio [cabs [lindex [quadratic_through $pads] 0]]
    if {[cabs $g0] <= 0 || $ratio <= 0} {
        error "model_fit: no small-signal gain from the levels"
    }
    return [list [cscale [cdiv $g1 $g0] [expr {4.0 / 3.0 / $ratio ** 2}]] $ratio [expr {[cabs $g0] / $ratio}]]
}

# real coefficient from a complex ratio: its magnitude, with the sign of its real part
proc signed {ratio} {
    set magnitude [cabs $ratio]
    if {[lindex $ratio 0] < 0} {
        return [expr {-$magnitude}]
    }
    return $magnitude
}

# IIP3 in dBm available from 50 ohm, from a3/a1 and the pad's share of the EMF
proc iip3_available_dbm {ratio pad_ratio} {
    set magnitude [cabs $ratio]
    if {$magnitude <= 0} {
        error "model_fit: no third-order term"
    }
    if {$pad_ratio <= 0} {
        error "model_fit: no pad ratio"
    }
    set pad_squared [expr {4.0 / 3.0 / $magnitude}]
    set power [expr {$pad_squared / (2.0 * $pad_ratio) ** 2 / (2.0 * 50.0)}]
    return [expr {10 * log10($power / 1e-3)}]
}

# third-harmonic IIP3 of one state at one level, for comparison with the compression
proc harmonic_iip3_dbm {log level window} {
    set state [harmonics $log $level $window]
    set ratio [third_ratio [dict get $state third] [dict get $log response] [dict get $state pad]]
    return [iip3_available_dbm $ratio [dict get $state ratio]]
}

# fit both coefficient sets
# a1 is the small-signal gain from the levels, a2 comes from the second harmonic at the level, and
# the CS path's a3 from pd_off's compression over the levels. Mpd's part is the held code's
# compression less pd_off's: its size against the CS part gives Mpd's a3 at the held code, and its
# angle the lag of Mpd's drive, which the model applies as a delay. An angle psi at the tone
# frequency f is a delay of -psi / (2 pi f), which turns each two-tone product by its own
# frequency, as the circuit does.
proc fit {off_log held_log levels level window frequency} {
    set result [dict create]
    foreach state {off held} log [list $off_log $held_log] {
        lassign [compression_ratio $log $levels $window] b3 ratio a1
        set tone [harmonics $log $level $window]
        set b2 [second_ratio [dict get $tone second] [dict get $log response] [dict get $tone pad]]
        dict set result $state a1 $a1
        dict set result $state a2 [expr {$a1 * [signed $b2]}]
        dict set result $state pad_ratio $ratio
        dict set result $state iip3_dbm [iip3_available_dbm $b3 $ratio]
        dict set result $state harmonic_dbm [harmonic_iip3_dbm $log $level $window]
        dict set result $state nf_db [dict get $log nf_db]
        dict set ratios $state $b3
    }
    set b3 [dict get $ratios off]
    dict set result off a3 [expr {[dict get $result off a1] * [signed $b3]}]

    # Mpd's part against the CS part
    set part [cadd [dict get $ratios held] [cscale $b3 -1.0]]
    set size [expr {[cabs $part] / [cabs $b3]}]
    if {$size <= 1e-6} {
        error "model_fit: the held code adds no third-order part"
    }
    set turn [cdiv $part $b3]
    set angle [expr {atan2([lindex $turn 1], [lindex $turn 0])}]
    set sign 1.0
    if {cos($angle) < 0} {
        set sign -1.0
        set angle [expr {$angle > 0 ? $angle - acos(-1) : $angle + acos(-1)}]
    }
    dict set result held a3_pd [expr {$sign * $size * [dict get $result off a3]}]
    dict set result held pd_angle $angle
    dict set result held pd_delay [expr {-$angle / (2.0 * acos(-1) * $frequency)}]
    return $result
}
