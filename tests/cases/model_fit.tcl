# Model fit against known series
source [file join [file dirname [info script]] .. .. model model_fit.tcl]

proc check {name condition detail} {
    if {$condition} {
        puts "check $name: pass"
    } else {
        puts "check $name: fail: $detail"
    }
}

# write a state's log for y = a1 x + a2 x^2 + a3 x^3 made at the pad and passed through H, with a1 = H(w)
# The pad is 0.53 of the EMF and has a phase of 0.7 rad, so the harmonics must be turned back by 2
# and 3 times it. H is 7 at the tone, 6 j at 2w and -5 at 3w. A post-distortion part a3pd x^3,
# delayed by delay, adds to the compression turned by -w delay and to the third harmonic turned
# by -3 w delay.
proc synthesize {path a1 a2 a3 {extra ""} {a3pd 0.0} {delay 0.0}} {
    set window 5e-9
    set phase 0.7
    set omega [expr {2.0 * acos(-1) * 1e9}]
    set handle [open $path w]
    puts $handle "response 7.0 0.0 0.0 6.0 -5.0 0.0"
    puts $handle "nf_db = 3.25"
    foreach level {-35 -30 -25} {
        set amplitude [expr {0.53 * [source_emf $level]}]
        set h2 {0.0 6.0}
        set h3 {-5.0 0.0}
        set unit [list [expr {cos($phase)}] [expr {sin($phase)}]]
        set fundamental [cscale $unit $amplitude]
        set once [cadd [list $a3 0.0] [cscale [list [expr {cos($omega * $delay)}] [expr {-sin($omega * $delay)}]] $a3pd]]
        set thrice [cadd [list $a3 0.0] [cscale [list [expr {cos(3 * $omega * $delay)}] [expr {-sin(3 * $omega * $delay)}]] $a3pd]]
        set out1 [cmul $unit [cadd [list [expr {$a1 * $amplitude}] 0.0] [cscale $once [expr {0.75 * $amplitude ** 3}]]]]
        set second [cmul [cscale $h2 [expr {$a2 / $a1 * $amplitude ** 2 / 2}]] [list [expr {cos(2 * $phase)}] [expr {sin(2 * $phase)}]]]
        set third [cmul [cscale [cmul $h3 $thrice] [expr {$amplitude ** 3 / 4 / $a1}]] [list [expr {cos(3 * $phase)}] [expr {sin(3 * $phase)}]]]
        # a phasor p is written as the integrals c = p_re T/2 and s = -p_im T/2
        set fields [list tone $level]
        foreach value [list $fundamental $out1 $second $third] {
            lappend fields [expr {[lindex $value 0] * $window / 2}] [expr {-[lindex $value 1] * $window / 2}]
        }
        puts $handle [join $fields " "]
    }
    if {$extra ne ""} {
        puts $handle $extra
    }
    close $handle
}

set dir [file join [pwd] model_fit_work]
file mkdir $dir

# recover known coefficients: a compressive CS part, and a post-distortion part that lags
synthesize $dir/off.log 7.0 0.35 -21.0
synthesize $dir/held.log 7.0 0.7 -21.0 "" 14.0 40e-12
set off [read_fit_log $dir/off.log]
set held [read_fit_log $dir/held.log]
set result [fit $off $held {-35 -30 -25} -30 5e-9 1e9]
check a1 [expr {abs([dict get $result held a1] - 7.0) < 1e-9}] "a1 = [dict get $result held a1]"
check a2 [expr {abs([dict get $result off a2] - 0.35) < 1e-9 && abs([dict get $result held a2] - 0.7) < 1e-9}] \
    "a2 = [dict get $result off a2], [dict get $result held a2]"
check a3_compressive [expr {abs([dict get $result off a3] + 21.0) < 1e-6}] "a3 = [dict get $result off a3]"
check a3_post_distortion [expr {abs([dict get $result held a3_pd] - 14.0) < 1e-6}] "a3_pd = [dict get $result held a3_pd]"
check delay [expr {abs([dict get $result held pd_delay] - 40e-12) < 1e-14}] "delay = [dict get $result held pd_delay]"
check noise_figure [expr {[dict get $result held nf_db] == 3.25}] "nf = [dict get $result held nf_db]"
check pad_ratio [expr {abs([dict get $result off pad_ratio] - 0.53) < 1e-9}] "ratio = [dict get $result off pad_ratio]"

# a part in phase with the CS part and leading it gives a negative delay and the same sign
synthesize $dir/lead.log 7.0 0.7 -21.0 "" -7.0 -25e-12
set lead [fit $off [read_fit_log $dir/lead.log] {-35 -30 -25} -30 5e-9 1e9]
check a3_same_sign [expr {abs([dict get $lead held a3_pd] + 7.0) < 1e-6}] "a3_pd = [dict get $lead held a3_pd]"
check delay_lead [expr {abs([dict get $lead held pd_delay] + 25e-12) < 1e-14}] "delay = [dict get $lead held pd_delay]"

# IIP3 from a3/a1 = -3 at a pad ratio of 0.53: sqrt(4/9) V at the pad, 0.629 V of EMF
set want [expr {10 * log10((sqrt(4.0 / 9.0) / 1.06) ** 2 / 100.0 / 1e-3)}]
set got [dict get $result off iip3_dbm]
check iip3 [expr {abs($got - $want) < 1e-6 && abs($got - 5.9721) < 1e-3}] "IIP3 = $got, expected $want"
check harmonic_agrees [expr {abs([dict get $result off harmonic_dbm] - $got) < 1e-6}] "harmonic IIP3 = [dict get $result off harmonic_dbm]"

# refuse a held code that adds nothing
set failed [catch {fit $off $off {-35 -30 -25} -30 5e-9 1e9} message]
check no_part [expr {$failed && [string match "*adds no third-order part*" $message]}] "got: $message"

# refuse missing and garbled input
set handle [open $dir/nonoise.log w]
puts $handle "response 7.0 0.0 0.0 6.0 -5.0 0.0"
puts $handle "tone -30 1 0 1 0 1 0 1 0"
close $handle
set failed [catch {read_fit_log $dir/nonoise.log} message]
check no_noise_line [expr {$failed && [string match "*no nf_db line*" $message]}] "got: $message"
synthesize $dir/nan.log 7.0 0.35 -21.0 "tone -20 nan 0 1 0 1 0 1 0"
set failed [catch {read_fit_log $dir/nan.log} message]
check nan_value [expr {$failed && [string match "*garbled line*" $message]}] "got: $message"
synthesize $dir/short.log 7.0 0.35 -21.0 "tone -20 1 0 1 0"
set failed [catch {read_fit_log $dir/short.log} message]
check short_line [expr {$failed && [string match "*garbled line*" $message]}] "got: $message"
set failed [catch {read_fit_log $dir/absent.log} message]
check missing_file [expr {$failed && [string match "*no log*" $message]}] "got: $message"
set failed [catch {fit $off $held {-35 -30 -20} -30 5e-9 1e9} message]
check missing_level [expr {$failed && [string match "*no tone at -20 dBm*" $message]}] "got: $message"

# clean up
file delete -force $dir
