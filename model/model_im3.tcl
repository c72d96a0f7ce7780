# Two-tone figures of the kobnc model testbench

source [file join [file dirname [info script]] .. bench common.tcl]

# find a frequency in a list within a relative tolerance
proc model_find {frequencies wanted} {
    foreach frequency $frequencies {
        if {abs($frequency - $wanted) <= 1e-6 * abs($wanted)} {
            return $frequency
        }
    }
    return ""
}

# return the amplitudes {F1 F2 2F1-F2 2F2-F1} of one state and the pad amplitude at F1
proc model_lines {tones state} {
    if {![dict exists $tones $state]} {
        error "model_im3: no $state state"
    }
    set lines [dict get $tones $state]
    if {![dict exists $lines pad]} {
        error "model_im3: no pad line in state $state"
    }
    if {![dict exists $lines out]} {
        error "model_im3: no output lines in state $state"
    }
    lassign [dict get $lines pad] f1 pad
    set out [dict get $lines out]
    set frequencies [dict keys $out]

    # F2 is the line whose products with F1 are both present
    if {[model_find $frequencies $f1] eq ""} {
        error "model_im3: no output at F1 ($f1 Hz) in state $state"
    }
    set found {}
    foreach frequency $frequencies {
        if {[model_find [list $f1] $frequency] ne ""} {
            continue
        }
        if {[model_find $frequencies [expr {2 * $f1 - $frequency}]] ne ""
            && [model_find $frequencies [expr {2 * $frequency - $f1}]] ne ""} {
            lappend found $frequency
        }
    }
    if {[llength $found] != 1} {
        error "model_im3: the output lines of state $state do not hold F2 and both third-order products"
    }
    set f2 [lindex $found 0]
    set amplitudes {}
    foreach wanted [list $f1 $f2 [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] {
        lappend amplitudes [dict get $out [model_find $frequencies $wanted]]
    }
    return [list $pad {*}$amplitudes]
}

# the testbench's states: the post-distortion off, then each code
proc model_states {} {
    set states off
    for {set code 0} {$code < 16} {incr code} {
        lappend states code$code
    }
    return $states
}

# read a testbench log into a dict: state -> {pad {freq amp} out {freq amp ...}}
proc read_tones {path} {
    if {![file readable $path]} {
        error "model_im3: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set tones [dict create]
    set done 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "sample *" $line]} {
            continue
        }
        if {[string match "error:*" $line]} {
            error "model_im3: the testbench failed: $line"
        }
        if {$line eq "model_tb: done"} {
            set done 1
            continue
        }
        if {![string match "tone *" $line]} {
            error "model_im3: unexpected line: $line"
        }

        # check one tone line
        if {[llength $line] != 5} {
            error "model_im3: garbled line: $line"
        }
        lassign $line tag state name frequency amplitude
        if {$state ni [model_states] || $name ni {pad out}} {
            error "model_im3: garbled line: $line"
        }
        if {![is_number $frequency] || ![is_number $amplitude] || $frequency <= 0 || $amplitude < 0} {
            error "model_im3: garbled line: $line"
        }
        set frequency [expr {double($frequency)}]
        set amplitude [expr {double($amplitude)}]

        # store it once
        if {$name eq "pad"} {
            if {[dict exists $tones $state pad]} {
                error "model_im3: second pad line in state $state: $line"
            }
            dict set tones $state pad [list $frequency $amplitude]
        } else {
            if {[dict exists $tones $state out] && [model_find [dict keys [dict get $tones $state out]] $frequency] ne ""} {
                error "model_im3: second output line at $frequency Hz in state $state: $line"
            }
            dict set tones $state out $frequency $amplitude
        }
    }
    if {!$done} {
        error "model_im3: no 'model_tb: done' line in $path"
    }

    # check that each state is complete
    foreach state [model_states] {
        model_lines $tones $state
    }
    return $tones
}

# refer the larger third-order product to the input: {P1 P3} in dB of volts
proc model_levels {tones state} {
    lassign [model_lines $tones $state] pad first second low high
    foreach {label value} [list F1 $first F2 $second 2F1-F2 $low 2F2-F1 $high] {
        if {$value <= 0} {
            error "model_im3: no output at $label in state $state"
        }
    }
    set p1 [expr {10 * log10($first * $second)}]
    set p3 [expr {20 * log10(max($low, $high))}]
    return [list $p1 $p3]
}

proc iip3_dbm {tones state pin_dbm} {
    lassign [model_levels $tones $state] p1 p3
    return [expr {$pin_dbm + ($p1 - $p3) / 2.0}]
}

proc im3_dbc {tones state} {
    lassign [model_levels $tones $state] p1 p3
    return [expr {$p3 - $p1}]
}

proc gain_db {tones state} {
    lassign [model_lines $tones $state] pad first
    if {$pad <= 0 || $first <= 0} {
        error "model_im3: no tone at the pad or at the output in state $state"
    }
    return [expr {20 * log10($first / $pad)}]
}

# read the sample lines into a dict: state -> list of differential outputs
proc read_samples {path} {
    if {![file readable $path]} {
        error "model_im3: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set samples [dict create]
    foreach line [split $text \n] {
        if {![string match "sample *" $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "model_im3: garbled line: $line"
        }
        lassign $line tag state time value
        if {$state ni {off code0} || ![is_number $time] || ![is_number $value]} {
            error "model_im3: garbled line: $line"
        }
        dict lappend samples $state [expr {double($value)}]
    }
    foreach state {off code0} {
        if {![dict exists $samples $state]} {
            error "model_im3: no $state samples in $path"
        }
    }
    return $samples
}
