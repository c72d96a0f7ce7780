#!/usr/bin/env tclsh
# Third-order fit of the single-tone sweep

source [file join [file dirname [info script]] .. bench common.tcl]

# fit gain = a1 + 3/4 a3 X^2 + 5/8 a5 X^4 to complex gains at pad amplitudes X
# Real regressors let the real and imaginary parts be fitted apart.
proc fit_series {amplitudes gains} {
    if {[llength $amplitudes] < 3 || [llength $amplitudes] != [llength $gains]} {
        error "a3_fit: a fit needs at least three levels"
    }
    set bases {}
    foreach x $amplitudes {
        lappend bases [list 1.0 [expr {0.75 * $x ** 2}] [expr {0.625 * $x ** 4}]]
    }
    set coefficients {}
    foreach part {0 1} {
        set values {}
        foreach gain $gains {
            lappend values [lindex $gain $part]
        }
        if {[catch {least_squares $bases $values} solved]} {
            error "a3_fit: the sweep cannot separate the coefficients"
        }
        lappend coefficients $solved
    }
    # return a1, a3 and a5 as {re im} pairs
    set result {}
    foreach i {0 1 2} {
        lappend result [list [lindex $coefficients 0 $i] [lindex $coefficients 1 $i]]
    }
    return $result
}

proc magnitude {pair} {
    return [expr {hypot([lindex $pair 0], [lindex $pair 1])}]
}

# read the phasor lines of a run log into a dict: state -> list of
# {denominator gain_re gain_im level in_c in_s out_c out_s}, the raw integrals last
proc read_phasors {path} {
    set handle [open $path]
    set data [dict create]
    foreach line [split [read $handle] \n] {
        if {![string match "phasor *" $line]} {
            continue
        }
        if {[llength $line] != 7} {
            error "a3_fit: garbled line: $line"
        }
        lassign $line tag state level in_c in_s out_c out_s
        if {![all_numbers [list $in_c $in_s $out_c $out_s]]} {
            error "a3_fit: garbled line: $line"
        }
        # phasor = integral of y exp(-j w t), so the sine part enters negated
        set in_re $in_c
        set in_im [expr {-$in_s}]
        set out_re $out_c
        set out_im [expr {-$out_s}]
        set denominator [expr {$in_re ** 2 + $in_im ** 2}]
        if {$denominator <= 0} {
            error "a3_fit: no tone at the pad in: $line"
        }
        set gain_re [expr {($out_re * $in_re + $out_im * $in_im) / $denominator}]
        set gain_im [expr {($out_im * $in_re - $out_re * $in_im) / $denominator}]
        dict lappend data $state [list $denominator $gain_re $gain_im $level $in_c $in_s $out_c $out_s]
    }
    close $handle
    if {[dict size $data] == 0} {
        error "a3_fit: no phasor lines in $path"
    }
    return $data
}

# read the network response and the third-harmonic lines: {response_tone response_third} and state -> level -> {c s}
proc read_harmonics {path} {
    set handle [open $path]
    set response ""
    set data [dict create]
    foreach line [split [read $handle] \n] {
        if {[string match "response *" $line]} {
            if {[llength $line] != 3 || ![is_number [lindex $line 1]]
                || ![is_number [lindex $line 2]] || [lindex $line 2] <= 0} {
                error "a3_fit: garbled line: $line"
            }
            set response [lrange $line 1 2]
        } elseif {[string match "harmonic *" $line]} {
            if {[llength $line] != 5} {
                error "a3_fit: garbled line: $line"
            }
            lassign $line tag state level cosine sine
            if {![all_numbers [list $cosine $sine]]} {
                error "a3_fit: garbled line: $line"
            }
            dict set data $state $level [list $cosine $sine]
        }
    }
    close $handle
    if {$response eq ""} {
        error "a3_fit: no response line in $path"
    }
    return [list $response $data]
}

# IIP3 at the pad from the third harmonic of one level
# The harmonic is referred back through the response at 3 GHz: a3/a1 = 4 Y3 / (|H(3w)| X^3).
proc iip3_harmonic_dbm {amplitude harmonic response_third} {
    if {$harmonic <= 0} {
        error "a3_fit: no third harmonic at the output"
    }
    set square [expr {$response_third * $amplitude ** 3 / (3.0 * $harmonic)}]
    return [expr {10 * log10($square) + 10}]
}

# IIP3 from the third harmonic of every state and level: state -> level -> dBm
proc harmonic_states {phasors harmonics window} {
    lassign $harmonics response data
    set result [dict create]
    dict for {state levels} $data {
        if {![dict exists $phasors $state]} {
            error "a3_fit: state $state has a harmonic but no phasor"
        }
        set pad [dict create]
        foreach point [dict get $phasors $state] {
            dict set pad [lindex $point 3] [expr {2.0 / $window * sqrt([lindex $point 0])}]
        }
        dict for {level pair} $levels {
            if {![dict exists $pad $level]} {
                error "a3_fit: state $state has a harmonic at $level dBm but no phasor"
            }
            set amplitude [dict get $pad $level]
            lassign $pair cosine sine
            set harmonic [expr {2.0 / $window * hypot($cosine, $sine)}]
            dict set result $state $level [iip3_harmonic_dbm $amplitude $harmonic [lindex $response 1]]
        }
    }
    return $result
}

# fit every state; the window is 5 periods, so the amplitude is 2/T times the integral
proc fit_states {data window} {
    set result [dict create]
    dict for {state points} $data {
        set amplitudes {}
        set gains {}
        foreach point $points {
            lassign $point denominator gain_re gain_im
            lappend amplitudes [expr {2.0 / $window * sqrt($denominator)}]
            lappend gains [list $gain_re $gain_im]
        }
        dict set result $state [fit_series $amplitudes $gains]
    }
    return $result
}

# IIP3 referred to the pad, in dBm on 50 ohm
proc iip3_dbm {a1 a3} {
    set amplitude [expr {sqrt(4.0 / 3.0 * [magnitude $a1] / [magnitude $a3])}]
    return [expr {20 * log10($amplitude) + 10}]
}

# the code with the smallest complex a3
proc best_state {fits} {
    set best ""
    dict for {state coefficients} $fits {
        if {$state >= 0 && ($best eq "" || [magnitude [lindex $coefficients 1]] < [magnitude [lindex [dict get $fits $best] 1]])} {
            set best $state
        }
    }
    if {$best eq ""} {
        error "a3_fit: the sweep holds no code"
    }
    return $best
}

# report the sweep of a run log
proc report {path held} {
    set phasors [read_phasors $path]
    set fits [fit_states $phasors 5e-9]
    set harmonic [harmonic_states $phasors [read_harmonics $path] 5e-9]
    if {![dict exists $fits -1] || ![dict exists $fits $held]} {
        error "a3_fit: the sweep lacks pd_off or code $held"
    }
    dict for {state coefficients} $fits {
        lassign $coefficients a1 a3
        set angle [expr {(atan2([lindex $a3 1], [lindex $a3 0]) - atan2([lindex $a1 1], [lindex $a1 0])) * 180 / acos(-1)}]
        set angle [expr {fmod($angle + 540.0, 360.0) - 180.0}]
        puts [format "fit: state %3s |a1| %.3f |a3| %.2f angle(a3/a1) %.0f deg IIP3 %.2f dBm" \
            $state [magnitude $a1] [magnitude $a3] $angle [iip3_dbm $a1 $a3]]
        if {[dict exists $harmonic $state]} {
            set line "harmonic: state [format %3s $state] IIP3"
            dict for {level value} [dict get $harmonic $state] {
                append line [format " %.2f dBm at %s dBm," $value $level]
            }
            puts [string trimright $line ,]
        }
    }
    set off [dict get $fits -1]
    set on [dict get $fits $held]
    puts "a3_off = [format %.4g [magnitude [lindex $off 1]]]"
    puts "a3_held = [format %.4g [magnitude [lindex $on 1]]]"
    puts "iip3_off_dbm = [format %.3f [iip3_dbm {*}[lrange $off 0 1]]]"
    puts "iip3_held_dbm = [format %.3f [iip3_dbm {*}[lrange $on 0 1]]]"
    puts "pd_gain_db = [format %.3f [expr {[iip3_dbm {*}[lrange $on 0 1]] - [iip3_dbm {*}[lrange $off 0 1]]}]]"
    puts "best_code = [best_state $fits]"
    foreach {name state} [list off -1 held $held] {
        if {![dict exists $harmonic $state -30]} {
            error "a3_fit: the sweep lacks the third harmonic of state $state at -30 dBm"
        }
        puts "iip3_harmonic_${name}_dbm = [format %.3f [dict get $harmonic $state -30]]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "a3_fit.tcl"} {
    # arguments: the held code (default: bench/trim_code.spice), then the run log (default: the signoff run folder's)
    set held [lindex $argv 0]
    if {$held eq "" || $held eq "-"} {
        if {[catch {read_held_code [file join [file dirname [info script]] ..]} held]} {
            puts stderr "error: a3_fit: $held"
            exit 1
        }
    }
    if {[llength $argv] > 1} {
        set log [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "error: a3_fit: no run log given"
        exit 1
    }
    if {[catch {report $log $held} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
