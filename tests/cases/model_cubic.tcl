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

# a table of Mpd's a3 against code that peaks at code 8, so no monotone rule fits it
proc pd_table {} {
    set table {}
    for {set code 0} {$code < 16} {incr code} {
        lappend table A3_PD_$code [expr {3.0 - 0.4 * abs($code - 8)}]
    }
    return $table
}

# pad IIP3 sqrt(4/3 |a1/a3|) referred to available power at a pad ratio of 0.5
proc closed_iip3 {a1 a3} {
    set pad_squared [expr {4.0 / 3.0 * abs($a1 / $a3)}]
    return [expr {10 * log10(($pad_squared / 0.5 ** 2 / 4) / (2 * 50) / 1e-3)}]
}

# two tones on y = 10 x - 4 x^3 with pd_off, and with the table's a3 added at each code
puts "running the two-tone model"
set cubic [concat {A1 10.0 A2 0.0 A3 -4.0 A1_OFF 10.0 A2_OFF 0.0 PD_DELAY 0.0 PAD_RATIO 0.5 NOISE_ON 0} [pd_table]]
if {[catch {read_tones [simulate cubic $cubic]} tones]} {
    check cubic_run 0 $tones
    exit 1
}
set got [iip3_dbm $tones off -30]
set want [closed_iip3 10.0 -4.0]
check iip3_off [near $got $want 0.05] "IIP3 = $got dBm, expected $want"
foreach code {0 5 8 15} {
    set a3 [expr {-4.0 + 3.0 - 0.4 * abs($code - 8)}]
    set got [iip3_dbm $tones code$code -30]
    set want [closed_iip3 10.0 $a3]
    check iip3_code$code [near $got $want 0.05] "IIP3 = $got dBm, expected $want"
}
set got [gain_db $tones code8]
check gain [near $got 20.0 0.01] "gain = $got dB, expected 20"
set got [expr {[iip3_dbm $tones code8 -30] - [iip3_dbm $tones off -30]}]
check code8_over_off [near $got [expr {10 * log10(4)}] 0.05] "code 8 less off = $got dB"

# delay Mpd's drive by 100 ps: each product turns by its own frequency times the delay
puts "running the delayed model"
set delayed [concat {A1 10.0 A2 0.0 A3 -4.0 A1_OFF 10.0 A2_OFF 0.0 PD_DELAY 100e-12 PAD_RATIO 0.5 NOISE_ON 0} [pd_table]]
if {[catch {read_tones [simulate delayed $delayed]} tones]} {
    check delayed_run 0 $tones
    exit 1
}
set largest 0.0
foreach frequency {0.9e9 1.2e9} {
    set turn [expr {-2 * acos(-1) * $frequency * 100e-12}]
    set largest [expr {max($largest, hypot(-4.0 + 3.0 * cos($turn), 3.0 * sin($turn)))}]
}
set got [iip3_dbm $tones code8 -30]
set want [closed_iip3 10.0 $largest]
check iip3_delayed [near $got $want 0.05] "IIP3 = $got dBm, expected $want"
check delay_matters [expr {abs($got - [closed_iip3 10.0 -1.0]) > 1.0}] "the delay left IIP3 at $got dBm"

# noise alone on y = x, with 10 ps steps so every sample falls in its own noise hold
puts "running the noise model"
set noise [concat {A1 1.0 A2 0.0 A3 0.0 A1_OFF 1.0 A2_OFF 0.0 PD_DELAY 0.0 NF_DB 3.0 NOISE_ON 1
           TONES_ON 0 SAMPLES_ON 1 STEP 10e-12 WINDOW_FROM 10e-9 WINDOW_TO 210e-9} [pd_table]]
if {[catch {
    set first [read_samples [simulate seed1 [concat $noise SEED 1 PAD_RATIO 0.5]]]
    set again [read_samples [simulate seed1_again [concat $noise SEED 1 PAD_RATIO 0.5]]]
    set other [read_samples [simulate seed2 [concat $noise SEED 2 PAD_RATIO 0.5]]]
    set quarter [read_samples [simulate quarter [concat $noise SEED 1 PAD_RATIO 0.25]]]
    set own [read_samples [simulate own [concat $noise SEED 0 PAD_RATIO 0.5]]]
} message]} {
    check noise_run 0 $message
    exit 1
}

# the noise is (F - 1) 4 k T0 RS of EMF, seen at the pad through the pad ratio
set values [dict get $first code0]
set want [expr {(10 ** 0.3 - 1) * 4 * 1.380649e-23 * 290 * 50 * 0.5 ** 2 / (2 * 10e-12)}]
set got [variance $values]
check noise_variance [expr {[llength $values] == 20000 && abs($got / $want - 1) < 0.1}] \
    "variance = $got V^2 over [llength $values] samples, expected $want"
set got [variance [dict get $quarter code0]]
check noise_pad_ratio [expr {abs($got / ($want / 4) - 1) < 0.1}] "variance = $got V^2, expected [expr {$want / 4}]"
check seed_repeats [expr {$values eq [dict get $again code0]}] "the same seed gave another sequence"
check seed_changes [expr {$values ne [dict get $other code0]}] "another seed gave the same sequence"
check seed_own [expr {[dict get $own off] ne [dict get $own code0]}] "two instances without a seed share one"

file delete -force $dir
