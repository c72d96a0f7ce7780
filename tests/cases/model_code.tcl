# Code scales against known drain currents
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model model_code.tcl]

proc check {name condition detail} {
    if {$condition} {
        puts "check $name: pass"
    } else {
        puts "check $name: fail: $detail"
    }
}

set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

# write a log as the deck prints it, with Id from the named proc
proc synthesize {path current vpds {options {}}} {
    set start [expr {[dict exists $options start] ? [dict get $options start] : 0.25}]
    set stop [expr {[dict exists $options stop] ? [dict get $options stop] : 0.75}]
    set handle [open $path w]
    puts $handle "temperature 27"
    for {set code 0} {$code < 16} {incr code} {
        if {[dict exists $options skip] && [dict get $options skip] == $code} {
            continue
        }
        puts $handle [format "code_point = (  %.15e\t%.15e\t%.15e\t)" $code [lindex $vpds $code] 1.43]
    }
    puts $handle "drain 1.43007"
    set count [expr {round(($stop - $start) / 0.5e-3) + 1}]
    for {set index 0} {$index < $count} {incr index} {
        set gate [expr {$start + $index * 0.5e-3}]
        puts $handle [format "sweep_point = (  %.15e\t%.15e\t)" $gate [$current $gate]]
    }
    if {[dict exists $options extra]} {
        puts $handle [dict get $options extra]
    }
    close $handle
}

# evenly spaced V_pd
proc ladder {first step} {
    set result {}
    for {set code 0} {$code < 16} {incr code} {
        lappend result [expr {$first + $step * $code}]
    }
    return $result
}

set dir [file join [pwd] model_code_work]
file mkdir $dir

# an exponential: scale exp(dV/(n Ut)), no inversion
proc exponential {gate} {
    global thermal
    return [expr {1e-12 * exp($gate / (1.4 * $thermal))}]
}
set vpds [ladder 0.47 0.0138]
synthesize $dir/exponential.log exponential $vpds
set result [code_scales $dir/exponential.log 5]
set worst 0.0
set largest_ic 0.0
for {set code 0} {$code < 16} {incr code} {
    set want [expr {exp(([lindex $vpds $code] - [lindex $vpds 5]) / (1.4 * $thermal))}]
    set worst [expr {max($worst, abs([dict get $result codes $code scale] / $want - 1))}]
    set largest_ic [expr {max($largest_ic, [dict get $result codes $code ic])}]
}
check exponential_scale [expr {$worst < 0.01}] "worst scale error [format %.4f $worst]"
check exponential_slope [expr {abs([dict get $result slope_factor] - 1.4) < 0.005}] \
    "n = [dict get $result slope_factor]"
check exponential_ic [expr {$largest_ic < 0.01}] "IC up to $largest_ic"
check exponential_vpd [expr {[dict get $result codes 9 vpd] == [lindex $vpds 9]}] \
    "V_pd of code 9 = [dict get $result codes 9 vpd]"

# A square law above 0.35 V, joined at 0.40 V in value and slope to an exponential tail
# that holds codes 0 to 5; codes 6 to 15 lie on the square law.
proc square {gate} {
    if {$gate >= 0.40} {
        return [expr {1e-3 * ($gate - 0.35) ** 2}]
    }
    return [expr {1e-3 * 0.05 ** 2 * exp(40.0 * ($gate - 0.40))}]
}
set vpds [concat [lrange [ladder 0.30 0.015] 0 5] [lrange [ladder 0.43 0.02] 6 end]]
synthesize $dir/square.log square $vpds
set result [code_scales $dir/square.log 5]
set largest_scale 0.0
set smallest_ic 1e9
for {set code 6} {$code < 16} {incr code} {
    set largest_scale [expr {max($largest_scale, abs([dict get $result codes $code scale]))}]
    set smallest_ic [expr {min($smallest_ic, [dict get $result codes $code ic])}]
}
check square_g3 [expr {$largest_scale < 1e-3}] "scale up to $largest_scale on the square law"
check square_ic [expr {$smallest_ic > 10}] "IC down to $smallest_ic on the square law"
set want [expr {exp(-40.0 * 0.015)}]
check square_tail [expr {abs([dict get $result codes 4 scale] / $want - 1) < 0.01}] \
    "code 4 scale [dict get $result codes 4 scale], expected $want"

# An EKV curve, (Vg - VT0)/(n Ut) = 2q + ln q and Id = I_spec (q^2 + q), so that
# IC = q^2 + q and g3 goes as q/(2q + 1)^3.
proc ekv_charge {gate} {
    global thermal
    set v [expr {($gate - 0.55) / (1.35 * $thermal)}]
    set x [expr {$v > 0 ? log($v / 2.0 + 0.5) : $v}]
    for {set step 0} {$step < 60} {incr step} {
        set x [expr {$x - (2.0 * exp($x) + $x - $v) / (2.0 * exp($x) + 1.0)}]
    }
    return [expr {exp($x)}]
}
proc ekv {gate} {
    set q [ekv_charge $gate]
    return [expr {2e-5 * ($q ** 2 + $q)}]
}
set vpds [ladder 0.45 0.018]
synthesize $dir/ekv.log ekv $vpds
set result [code_scales $dir/ekv.log 5]
set held [ekv_charge [lindex $vpds 5]]
foreach code {0 5 10 15} {
    set q [ekv_charge [lindex $vpds $code]]
    set want [expr {$q ** 2 + $q}]
    set got [dict get $result codes $code ic]
    check ekv_ic_code$code [expr {abs($got / $want - 1) < 0.05}] "IC $got, expected $want"
    set want [expr {$q / (2 * $q + 1) ** 3 / ($held / (2 * $held + 1) ** 3)}]
    set got [dict get $result codes $code scale]
    check ekv_scale_code$code [expr {abs($got / $want - 1) < 0.01}] "scale $got, expected $want"
}

# expect a named failure
proc refused {name script pattern} {
    set failed [catch {uplevel 1 $script} message]
    check $name [expr {$failed && [string match "model_code: *" $message] && [string match $pattern $message]}] \
        "got: $message"
}

# refuse missing and garbled input
set vpds [ladder 0.47 0.0138]
synthesize $dir/missing.log exponential $vpds {skip 7}
refused missing_code {code_scales $dir/missing.log 5} "*no code 7*"
synthesize $dir/garbled.log exponential $vpds {extra "sweep_point = (  7.5e-01\tnan\t)"}
refused garbled_number {code_scales $dir/garbled.log 5} "*garbled line*"
synthesize $dir/outside.log exponential [lreplace $vpds 15 15 0.745]
refused outside_sweep {code_scales $dir/outside.log 5} "*code 15*outside the sweep*"
synthesize $dir/short.log exponential $vpds {start 0.74}
refused short_sweep {code_scales $dir/short.log 5} "*too short*"
synthesize $dir/backward.log exponential $vpds {extra "sweep_point = (  5.0e-01\t1.0e-06\t)"}
refused backward_sweep {code_scales $dir/backward.log 5} "*not increasing*"
synthesize $dir/twice.log exponential $vpds {extra "code_point = (  3.0\t0.5\t1.43\t)"}
refused twice {code_scales $dir/twice.log 5} "*code 3 appears twice*"
synthesize $dir/reported.log exponential $vpds {extra "no figure: model_code: the gate sweep stopped short"}
refused reported {code_scales $dir/reported.log 5} "*stopped short*"
refused missing_log {code_scales $dir/absent.log 5} "*no log*"

# write the deck: 16 operating points and a copy of XMpd
set handle [open $dir/header.spice w]
puts $handle ".temp 27\n.param vdd=1.8"
close $handle
set deck [code_deck $root $dir/header.spice $dir/cells.spice]
set handle [open [file join $root spice kobnc_core.spice]]
regexp -line {^XMpd\s+\S+\s+\S+\s+\S+\s+\S+\s+(.*\S)\s*$} [read $handle] -> device
close $handle
check deck_codes [expr {[regexp -all -line {^op$} $deck] == 16 && [string match "*alterparam pd_code = 15*" $deck]}] \
    "[regexp -all -line {^op$} $deck] operating points"
check deck_threads [string match "*set num_threads=1*" $deck] "no num_threads line"
check deck_copy [string match "*XMcopy copy_drain copy_gate 0 0 $device\n*" $deck] "no copy of $device"
check deck_temperature [string match "*echo \"temperature 27\"*" $deck] "no temperature line"
set handle [open $dir/bare.spice w]
puts $handle ".param vdd=1.8"
close $handle
refused deck_no_temperature {code_deck $root $dir/bare.spice $dir/cells.spice} "*no .temp line*"

# clean up
file delete -force $dir
