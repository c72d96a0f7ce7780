# Model two-tone and noise against closed forms
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model model_im3.tcl]

proc check {name condition detail} {
    if {$condition} {
        puts "check $name: pass"
    } else {
        puts "check $name: fail: $detail"
    }
}

proc near {got want tolerance} {
    return [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}]
}

# compile the model and testbench with parameter overrides, then run it into a log
proc simulate {name parameters} {
    global root dir
    set overrides {}
    foreach {parameter value} $parameters {
        lappend overrides -Pmodel_tb.$parameter=$value
    }
    set binary [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    exec iverilog -g2012 -o $binary -I [file join $root model] {*}$overrides \
        [file join $root model kobnc.sv] [file join $root model model_tb.sv] 2>@1
    exec vvp -n $binary > $log 2>@1
    return $log
}

# sample variance about the mean
proc variance {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {$squares / ([llength $values] - 1)}]
}

# stop with a failing check when a tool is missing
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        check tools 0 "$tool is not on PATH"
        exit 1
    }
}

set dir [file join [pwd] model_cubic_work]
file delete -force $dir
file mkdir $dir

# two tones on y = 10 x - x^3 (held) and 10 x - 4 x^3 (off)
puts "running the two-tone model"
set cubic {A1 10.0 A2 0.0 A3 -1.0 A1_OFF 10.0 A2_OFF 0.0 A3_OFF -4.0 PAD_RATIO 0.5 NOISE_ON 0}
if {[catch {read_tones [simulate cubic $cubic]} tones]} {
    check cubic_run 0 $tones
    exit 1
}

# compare each IIP3 with sqrt(4/3 |a1/a3|) at the pad, referred to available power
foreach state {held off} a3 {-1.0 -4.0} {
    set pad_squared [expr {4.0 / 3.0 * abs(10.0 / $a3)}]
    set want [expr {10 * log10(($pad_squared / 0.5 ** 2 / 4) / (2 * 50) / 1e-3)}]
    set got [iip3_dbm $tones $state -30]
    check iip3_$state [near $got $want 0.05] "IIP3 = $got dBm, expected $want"
}
set got [gain_db $tones held]
check gain [near $got 20.0 0.01] "gain = $got dB, expected 20"
set got [expr {[iip3_dbm $tones held -30] - [iip3_dbm $tones off -30]}]
check held_over_off [near $got [expr {10 * log10(4)}] 0.05] "held less off = $got dB"

# noise alone on y = x, with 10 ps steps so every sample falls in its own noise hold
puts "running the noise model"
set noise {A1 1.0 A2 0.0 A3 0.0 A1_OFF 1.0 A2_OFF 0.0 A3_OFF 0.0 NF_DB 3.0 NOISE_ON 1
           TONES_ON 0 SAMPLES_ON 1 STEP 10e-12 WINDOW_FROM 10e-9 WINDOW_TO 210e-9}
if {[catch {
    set first [read_samples [simulate seed1 [concat $noise SEED 1]]]
    set again [read_samples [simulate seed1_again [concat $noise SEED 1]]]
    set other [read_samples [simulate seed2 [concat $noise SEED 2]]]
} message]} {
    check noise_run 0 $message
    exit 1
}
set values [dict get $first held]
set want [expr {(10 ** 0.3 - 1) * 1.380649e-23 * 290 * 50 / (2 * 10e-12)}]
set got [variance $values]
check noise_variance [expr {[llength $values] == 20000 && abs($got / $want - 1) < 0.1}] \
    "variance = $got V^2 over [llength $values] samples, expected $want"
check seed_repeats [expr {$values eq [dict get $again held]}] "the same seed gave another sequence"
check seed_changes [expr {$values ne [dict get $other held]}] "another seed gave the same sequence"

file delete -force $dir
