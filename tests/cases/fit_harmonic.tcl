# Third-harmonic IIP3 against known series
source [file join [file dirname [info script]] .. .. model a3_fit.tcl]

proc check {name condition detail} {
    if {$condition} {
        puts "check $name: pass"
    } else {
        puts "check $name: fail: $detail"
    }
}

# write phasor and harmonic lines for y = a1 x + a3 x^3, with |H(3w)| = 5
# The harmonic at the output is |H(3w)| (a3/a1) X^3 / 4 for a pad amplitude X.
proc synthesize {path states} {
    set handle [open $path w]
    puts $handle "response 7.0 5.0"
    foreach {state ratio} $states {
        foreach level {-35 -30 -25} {
            set amplitude [expr {sqrt(2 * 50 * 1e-3 * 10 ** ($level / 10.0))}]
            set in_c [expr {$amplitude * 2.5e-9}]
            set out_c [expr {7.0 * $in_c}]
            set harmonic [expr {5.0 * $ratio * $amplitude ** 3 / 4}]
            puts $handle "phasor $state $level $in_c 0 $out_c 0"
            puts $handle "harmonic $state $level [expr {$harmonic * 2.5e-9 * 0.6}] [expr {$harmonic * 2.5e-9 * 0.8}]"
        }
    }
    close $handle
}

set dir [file join [pwd] fit_harmonic_work]
file mkdir $dir

# recover known IIP3s, the larger product in both orders
synthesize $dir/known.log {-1 0.5 4 0.125}
set harmonic [harmonic_states [read_phasors $dir/known.log] [read_harmonics $dir/known.log] 5e-9]
set want_off [expr {10 * log10(4.0 / 3.0 / 0.5) + 10}]
set want_held [expr {10 * log10(4.0 / 3.0 / 0.125) + 10}]
set got_off [dict get $harmonic -1 -30]
set got_held [dict get $harmonic 4 -30]
check known_off [expr {abs($got_off - $want_off) < 1e-6 && abs($got_off - 14.260) < 1e-3}] "IIP3 = $got_off, expected $want_off"
check known_held [expr {abs($got_held - $want_held) < 1e-6 && abs($got_held - 20.280) < 1e-3}] "IIP3 = $got_held, expected $want_held"
check flat_against_level [expr {abs([dict get $harmonic -1 -35] - $got_off) < 1e-6 && abs([dict get $harmonic -1 -25] - $got_off) < 1e-6}] "[dict get $harmonic -1]"
synthesize $dir/swapped.log {-1 0.125 4 0.5}
set harmonic [harmonic_states [read_phasors $dir/swapped.log] [read_harmonics $dir/swapped.log] 5e-9]
check swapped_order [expr {abs([dict get $harmonic -1 -30] - $want_held) < 1e-6 && abs([dict get $harmonic 4 -30] - $want_off) < 1e-6}] "[dict get $harmonic -1 -30] [dict get $harmonic 4 -30]"

# refuse a log without the response line
set handle [open $dir/noresponse.log w]
puts $handle "harmonic -1 -30 1e-15 1e-15"
close $handle
set failed [catch {read_harmonics $dir/noresponse.log} message]
check no_response [expr {$failed && [string match "*no response line*" $message]}] "got: $message"

# refuse a failed harmonic correlation
set handle [open $dir/failed.log w]
puts $handle "response 7.0 5.0"
puts $handle "harmonic -1 -30 failed"
close $handle
set failed [catch {read_harmonics $dir/failed.log} message]
check failed_harmonic [expr {$failed && [string match "*garbled line*" $message]}] "got: $message"

# refuse a harmonic with no phasor at its level
set handle [open $dir/unpaired.log w]
puts $handle "response 7.0 5.0"
puts $handle "phasor -1 -35 1e-12 0 7e-12 0"
puts $handle "harmonic -1 -30 1e-15 1e-15"
close $handle
set failed [catch {harmonic_states [read_phasors $dir/unpaired.log] [read_harmonics $dir/unpaired.log] 5e-9} message]
check unpaired_level [expr {$failed && [string match "*no phasor*" $message]}] "got: $message"

# refuse a silent harmonic
set handle [open $dir/silent.log w]
puts $handle "response 7.0 5.0"
puts $handle "phasor -1 -30 1e-12 0 7e-12 0"
puts $handle "harmonic -1 -30 0 0"
close $handle
set failed [catch {harmonic_states [read_phasors $dir/silent.log] [read_harmonics $dir/silent.log] 5e-9} message]
check silent_harmonic [expr {$failed && [string match "*no third harmonic*" $message]}] "got: $message"

file delete -force $dir
