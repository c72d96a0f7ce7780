#!/usr/bin/env tclsh
# Post-distortion phase correction of the model fit

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench model_fit.tcl]
set window 5e-9
set level -30

proc fail {message} {
    puts stderr "error: model_correction: $message"
    exit 1
}

# read the a3 sweep: state -> harmonics at the level, as model_fit's harmonics gives them
proc read_sweep {path level window} {
    if {![file exists $path]} {
        error "no a3 run log $path; run make a3 first"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set response ""
    set phasors [dict create]
    set thirds [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            response {
                if {[llength $fields] != 3 || ![is_number [lindex $fields 1]] || ![is_number [lindex $fields 2]]} {
                    error "garbled line: $line"
                }
                set response [list [list [lindex $fields 1] 0] {1 0} [list [lindex $fields 2] 0]]
            }
            phasor {
                if {[lindex $fields 2] != $level} {
                    continue
                }
                if {[llength $fields] != 7} {
                    error "garbled line: $line"
                }
                foreach value [lrange $fields 3 end] {
                    if {![is_number $value]} {
                        error "garbled line: $line"
                    }
                }
                dict set phasors [lindex $fields 1] [lrange $fields 3 end]
            }
            harmonic {
                if {[lindex $fields 2] != $level} {
                    continue
                }
                if {[llength $fields] != 5 || ![is_number [lindex $fields 3]] || ![is_number [lindex $fields 4]]} {
                    error "garbled line: $line"
                }
                dict set thirds [lindex $fields 1] [lrange $fields 3 4]
            }
        }
    }
    if {$response eq ""} {
        error "no response line in $path"
    }
    set states [dict create]
    dict for {state values} $phasors {
        if {![dict exists $thirds $state]} {
            error "state $state has no third harmonic at $level dBm"
        }
        lassign $values in_c in_s out_c out_s
        lassign [dict get $thirds $state] c3 s3
        set log [dict create levels [dict create $level [list $in_c $in_s $out_c $out_s 0 0 $c3 $s3]]]
        dict set states $state [harmonics $log $level $window]
    }
    return [list $response $states]
}

# read the trim's two-tone IIP3 of every state
proc read_trim {folder} {
    set files [glob -nocomplain -directory $folder trim_*.log]
    if {[llength $files] == 0} {
        error "no trim logs in $folder; run make trim first"
    }
    set result [dict create]
    foreach path $files {
        set handle [open $path]
        foreach line [split [read $handle] \n] {
            if {[regexp {^state (\S+) iip3_dbm = (\S+)$} $line -> state value]} {
                if {![is_number $value]} {
                    error "garbled line in $path: $line"
                }
                dict set result [expr {$state eq "off" ? -1 : $state}] $value
            }
        }
        close $handle
    }
    return $result
}

# corrected third-harmonic IIP3 of every code at one angle
proc predictions {response states angle} {
    set off [dict get $states -1]
    set result [dict create]
    dict for {state held} $states {
        if {$state < 0} {
            set third [dict get $off third]
        } else {
            set third [corrected_third $off $held $angle]
        }
        dict set result $state [iip3_available_dbm [third_ratio $third $response [dict get $off pad]] [dict get $held ratio]]
    }
    return $result
}

# read the runs
set sweep_log [file join $root build signoff kobnc.sim.a3 spec a3 tt run.log]
set trim_folder [file join $root build signoff kobnc.sim.trim spec trim tt]
if {[llength $argv] >= 1} {
    set sweep_log [lindex $argv 0]
}
if {[llength $argv] >= 2} {
    set trim_folder [lindex $argv 1]
}
if {[catch {
    lassign [read_sweep $sweep_log $level $window] response states
    set twotone [read_trim $trim_folder]
} message]} {
    fail $message
}
foreach state [concat -1 [lsearch -all -inline -not [lsort -integer [dict keys $states]] -1]] {
    if {![dict exists $twotone $state]} {
        fail "state $state has no two-tone IIP3"
    }
}
if {![dict exists $states -1] || [dict size $states] < 3} {
    fail "the sweep needs pd_off and at least two codes"
}
puts "model_correction: [dict size $states] states from $sweep_log"

# search the angle that best fits the codes, least squares in dB
set best ""
for {set step -314} {$step <= 314} {incr step} {
    set angle [expr {$step / 100.0}]
    set values [predictions $response $states $angle]
    set sum 0.0
    set count 0
    dict for {state value} $values {
        if {$state >= 0} {
            set sum [expr {$sum + ($value - [dict get $twotone $state]) ** 2}]
            incr count
        }
    }
    set rms [expr {sqrt($sum / $count)}]
    if {$best eq "" || $rms < [lindex $best 1]} {
        set best [list $angle $rms]
    }
}
lassign $best angle rms

# print the fit against the two-tone run
set plain [predictions $response $states 0.0]
set turned [predictions $response $states $angle]
puts [format "%-6s %10s %10s %10s" state harmonic corrected two-tone]
foreach state [lsort -integer [dict keys $states]] {
    puts [format "%-6s %10.2f %10.2f %10.2f" [expr {$state < 0 ? "off" : $state}] \
        [dict get $plain $state] [dict get $turned $state] [dict get $twotone $state]]
}
puts [format "pd_rotation_rad = %.2f, rms error %.2f dB over %d codes" $angle $rms [expr {[dict size $states] - 1}]]

# write the correction
set handle [open [file join $root bench model_correction.txt] w]
puts $handle "# Post-distortion phase correction of the model fit"
puts $handle "# Generated by bench/model_correction.tcl (make model-correction) from make a3 and make trim at tt. Do not edit."
puts $handle [format "# rms error %.2f dB over %d codes" $rms [expr {[dict size $states] - 1}]]
puts $handle [format "pd_rotation_rad = %.2f" $angle]
close $handle
puts "model_correction: wrote bench/model_correction.txt"
