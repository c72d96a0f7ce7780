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

proc crotate {a angle} {
    return [cmul $a [list [expr {cos($angle)}] [expr {sin($angle)}]]]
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

# third harmonic of the held code with its post-distortion part turned by an angle
# The part that Mpd adds is the held code's harmonic less pd_off's, both taken at
# pd_off's pad amplitude.
proc corrected_third {off held angle} {
    set scale [expr {([dict get $off pad] / [dict get $held pad]) ** 3}]
    set part [cadd [cscale [dict get $held third] $scale] [cscale [dict get $off third] -1.0]]
    return [cadd [dict get $off third] [crotate $part $angle]]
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

# the rotation of the post-distortion part, from model/model_correction.txt
proc read_rotation {path} {
    if {![file exists $path]} {
        error "model_fit: no correction file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^pd_rotation_rad = (\S+)$} $text -> angle] || ![is_number $angle]} {
        error "model_fit: no pd_rotation_rad line in $path"
    }
    return $angle
}

# fit both coefficient sets at one level
# Returns a1, a2, a3 for pd_off and the held code, the pad ratio and the IIP3s.
proc fit {off_log held_log level angle window} {
    set off [harmonics $off_log $level $window]
    set held [harmonics $held_log $level $window]
    set off_response [dict get $off_log response]
    set held_response [dict get $held_log response]

    set result [dict create]
    foreach {name state response third} [list off $off $off_response [dict get $off third] \
                                            held $held $held_response [corrected_third $off $held $angle]] {
        set amplitude [dict get $off pad]
        set a1 [cabs [dict get $state gain]]
        set b2 [second_ratio [dict get $state second] $response [dict get $state pad]]
        set b3 [third_ratio $third $response $amplitude]
        dict set result $name a1 $a1
        dict set result $name a2 [expr {$a1 * [signed $b2]}]
        dict set result $name a3 [expr {$a1 * [signed $b3]}]
        dict set result $name pad_ratio [dict get $state ratio]
        dict set result $name iip3_dbm [iip3_available_dbm $b3 [dict get $state ratio]]
        dict set result $name nf_db [dict get [expr {$name eq "off" ? $off_log : $held_log}] nf_db]
    }
    set raw [third_ratio [dict get $held third] $held_response [dict get $held pad]]
    dict set result held harmonic_dbm [iip3_available_dbm $raw [dict get $held ratio]]
    return $result
}
