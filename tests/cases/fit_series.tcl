# Third-order fit against known series
source [file join [file dirname [info script]] .. .. model a3_fit.tcl]

proc check {name condition detail} {
    if {$condition} {
        puts "check $name: pass"
    } else {
        puts "check $name: fail: $detail"
    }
}

# write phasor lines for a known series; window 5 ns, pad phase 20 deg
proc synthesize {path states} {
    set handle [open $path w]
    puts $handle "unrelated line = 1"
    foreach {state a1 a3 a5} $states {
        foreach level {-35 -30 -25 -20 -15} {
            set amplitude [expr {2 * sqrt(50 * 2e-3 * 10 ** ($level / 10.0)) / 2}]
            set phase [expr {20 * acos(-1) / 180}]
            set in_re [expr {$amplitude * 2.5e-9 * cos($phase)}]
            set in_im [expr {$amplitude * 2.5e-9 * sin($phase)}]
            set gain_re [expr {[lindex $a1 0] + 0.75 * [lindex $a3 0] * $amplitude ** 2 + 0.625 * [lindex $a5 0] * $amplitude ** 4}]
            set gain_im [expr {[lindex $a1 1] + 0.75 * [lindex $a3 1] * $amplitude ** 2 + 0.625 * [lindex $a5 1] * $amplitude ** 4}]
            set out_re [expr {$gain_re * $in_re - $gain_im * $in_im}]
            set out_im [expr {$gain_re * $in_im + $gain_im * $in_re}]
            puts $handle "phasor $state $level $in_re [expr {-$in_im}] $out_re [expr {-$out_im}]"
        }
    }
    close $handle
}

set dir [file join [pwd] a3_fit_work]
file mkdir $dir

# recover a known complex series
synthesize $dir/known.log {-1 {6.2 -3.1} {-30.0 -9.0} {400.0 100.0} 7 {6.3 -3.0} {-4.0 6.0} {900.0 -300.0}}
set fits [fit_states [read_phasors $dir/known.log] 5e-9]
lassign [dict get $fits -1] a1 a3 a5
check known_a1 [expr {abs([lindex $a1 0] - 6.2) < 1e-6 && abs([lindex $a1 1] + 3.1) < 1e-6}] "a1 = $a1"
check known_a3 [expr {abs([lindex $a3 0] + 30.0) < 1e-3 && abs([lindex $a3 1] + 9.0) < 1e-3}] "a3 = $a3"
lassign [dict get $fits 7] a1 a3
check known_quadrature_a3 [expr {abs([magnitude $a3] - hypot(4.0, 6.0)) < 1e-3}] "|a3| = [magnitude $a3]"

# IIP3 of the series: 4/3 |a1/a3| = 4/3 * 6.932 / 31.32
set want [expr {20 * log10(sqrt(4.0 / 3.0 * hypot(6.2, 3.1) / hypot(30.0, 9.0))) + 10}]
set got [iip3_dbm {6.2 -3.1} {-30.0 -9.0}]
check iip3_known [expr {abs($got - $want) < 1e-9 && abs($got - 4.6995) < 1e-3}] "iip3 = $got, expected $want"

# pick the smaller a3 in both orders
synthesize $dir/order_a.log {-1 {7 0} {-30 0} {0 0} 3 {7 0} {-10 0} {0 0} 5 {7 0} {-20 0} {0 0}}
synthesize $dir/order_b.log {-1 {7 0} {-30 0} {0 0} 3 {7 0} {-20 0} {0 0} 5 {7 0} {-10 0} {0 0}}
set best_a [best_state [fit_states [read_phasors $dir/order_a.log] 5e-9]]
set best_b [best_state [fit_states [read_phasors $dir/order_b.log] 5e-9]]
check best_first [expr {$best_a == 3}] "best = $best_a"
check best_second [expr {$best_b == 5}] "best = $best_b"

# refuse a garbled line
set handle [open $dir/garbled.log w]
puts $handle "phasor -1 -35 1e-12 nan 2e-12 3e-12"
close $handle
set failed [catch {read_phasors $dir/garbled.log} message]
check garbled_line [expr {$failed && [string match "*garbled line*" $message]}] "got: $message"

# refuse a level whose correlation failed
set handle [open $dir/failed.log w]
puts $handle "phasor 7 -25 failed"
close $handle
set failed [catch {read_phasors $dir/failed.log} message]
check failed_level [expr {$failed && [string match "*garbled line*" $message]}] "got: $message"

# refuse a sweep of two levels
set handle [open $dir/short.log w]
puts $handle "phasor -1 -35 1e-12 1e-12 2e-12 3e-12"
puts $handle "phasor -1 -25 3e-12 3e-12 6e-12 9e-12"
close $handle
set failed [catch {fit_states [read_phasors $dir/short.log] 5e-9} message]
check two_levels [expr {$failed && [string match "*at least three levels*" $message]}] "got: $message"

# refuse a log with no phasor lines
set handle [open $dir/empty.log w]
puts $handle "a3 = 12"
close $handle
set failed [catch {read_phasors $dir/empty.log} message]
check no_phasors [expr {$failed && [string match "*no phasor lines*" $message]}] "got: $message"

file delete -force $dir
