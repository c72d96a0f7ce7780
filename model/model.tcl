#!/usr/bin/env tclsh
# Real-number model fit and two-tone run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench common.tcl]
source [file join $root model model_fit.tcl]
source [file join $root model model_im3.tcl]
source [file join $root model model_code.tcl]
source [file join $root bench twotone_states.tcl]
set levels {-35 -30 -25}
set level -30
set window 5e-9
set tone 1e9
set groups 2

proc fail {message} {
    puts "error: model: $message"
    exit 1
}

# read the run's settings
if {[catch {signoff_settings model} settings]} {
    fail $settings
}
set header [dict get $settings SIGNOFF_HEADER]
set netlist [dict get $settings SIGNOFF_NETLIST]
set folder [dict get $settings SIGNOFF_DIR]
set corner [dict get $settings SIGNOFF_CORNER]
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# read the held code
if {[catch {read_held_code $root} held_code]} {
    fail $held_code
}
puts "model: held code $held_code at $corner"

# write one state's deck: response, noise figure and a single-tone sweep
proc deck {state} {
    global root header netlist levels held_code
    set text "kobnc model fit, $state\n"
    append text [macro_includes $root $header $netlist]
    append text {
* tester on the buffer, 100 ohm differential
rtester bufp bufn 100

* supply and a 1.0 GHz tone from a noiseless 50 ohm source
.param tone_emf = 2m
vdd vdd 0 {vdd}
vsource src 0 dc 0 sin(0 {tone_emf} 1e9) ac 1
rsource src rf_in 50 noisy=0
}
    if {$state eq "off"} {
        append text ".control\nalterparam pd_off_level = 1\nreset\n.endc\n"
    } else {
        append text ".control\nalterparam pd_off_level = 0\nalterparam pd_code = $held_code\nreset\n.endc\n"
    }
    append text ".include $root/bench/operating_point.ctl\n"
    append text {.control
if $?meas_error
  echo "no figure: model: no operating point, see the errors above"
  quit
end

* response from the pad at the tone and its harmonics
ac lin 3 1e9 3e9
let response = (v(outp) - v(outn))/v(rf_in)
let r1 = real(response[0])
let i1 = imag(response[0])
let r2 = real(response[1])
let i2 = imag(response[1])
let r3 = real(response[2])
let i3 = imag(response[2])
echo "response $&r1 $&i1 $&r2 $&i2 $&r3 $&i3"
destroy all

* noise figure at 1 GHz, referred to a 290 K source
noise v(outp, outn) vsource lin 3 0.9e9 1.1e9
setplot noise1
let nf_input_noise = inoise_spectrum[1]
let nf_source_ohm = 50
.endc
}
    append text ".include $root/bench/measure/nf.ctl\n"
    append text {.control
if $?meas_error
  echo "no figure: model: no noise figure"
  quit
end
echo "nf_db = $&nf_db"
destroy all

* Hold a fixed 2 ps step with tight tolerances, as the a3 sweep does. Each reset drops the
* tolerances, so they are set again after it.
save v(rf_in) v(outp) v(outn)
}
    foreach level $levels {
        set emf [source_emf $level]
        append text "alterparam tone_emf = $emf\nreset\noption reltol=1e-5 abstol=1e-13 vntol=1e-8\ntran 2p 15n 0 2p\n"
        append text {
* correlate the pad and the output from 10 to 15 ns, five whole periods
let omega = 2*pi*1e9
let out = v(outp) - v(outn)
let in_cos = v(rf_in)*cos(omega*time)
let in_sin = v(rf_in)*sin(omega*time)
let out_cos1 = out*cos(omega*time)
let out_sin1 = out*sin(omega*time)
let out_cos2 = out*cos(2*omega*time)
let out_sin2 = out*sin(2*omega*time)
let out_cos3 = out*cos(3*omega*time)
let out_sin3 = out*sin(3*omega*time)
}
        set names {in_cos in_sin out_cos1 out_sin1 out_cos2 out_sin2 out_cos3 out_sin3}
        set check {}
        set values {}
        foreach name $names {
            append text "let m_$name = 1e30\nmeas tran m_$name integ $name from=10n to=15n\n"
            lappend check "m_$name eq 1e30"
            lappend values "\$&m_$name"
        }
        append text "if [join $check { or }]\n  echo \"no figure: model: a correlation failed at $level dBm\"\n"
        append text "else\n  echo \"tone $level [join $values { }]\"\nend\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# run both fit states and the code sweep side by side, one thread each
set runs {}
foreach state {off held} {
    set name [file join $folder fit_$state]
    set handle [open $name.sp w]
    puts -nonewline $handle [deck $state]
    close $handle
    lappend runs $name
}
set code_run [file join $folder codes]
if {[catch {code_deck $root $header $netlist} text]} {
    fail $text
}
set handle [open $code_run.sp w]
puts -nonewline $handle $text
close $handle
# keep two ngspice runs at a time, since every corner runs this bench at once
puts "model: fitting pd_off and code $held_code, then reading V_pd at every code"
if {[catch {
    run_side_by_side $runs 30
    run_side_by_side [list $code_run] 10
} message]} {
    fail $message
}
foreach name [concat $runs [list $code_run]] {
    if {[catch {checked_log $name} message]} {
        fail $message
    }
}

# fit the coefficients, and show the third harmonic's IIP3 against level beside the compression's
if {[catch {
    set off_log [read_fit_log [lindex $runs 0].log]
    set held_log [read_fit_log [lindex $runs 1].log]
    set fit [fit $off_log $held_log $levels $level $window $tone]
    set harmonic [dict create]
    foreach state {off held} log [list $off_log $held_log] {
        foreach each $levels {
            dict set harmonic $state $each [harmonic_iip3_dbm $log $each $window]
        }
    }
    set scales [code_scales $code_run.log $held_code]
} message]} {
    fail $message
}
set spread 0
foreach state {off held} {
    set values [dict values [dict get $harmonic $state]]
    foreach each $levels {
        puts [format "model: %s at %d dBm, third-harmonic IIP3 %.2f dBm" $state $each [dict get $harmonic $state $each]]
    }
    set spread [expr {max($spread, [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
}
puts [format "harmonic_off_dbm = %.3f" [dict get $fit off harmonic_dbm]]
puts [format "harmonic_held_dbm = %.3f" [dict get $fit held harmonic_dbm]]
puts [format "harmonic_spread_db = %.3f" $spread]
puts [format "compression_off_dbm = %.3f" [dict get $fit off iip3_dbm]]
puts [format "compression_held_dbm = %.3f" [dict get $fit held iip3_dbm]]
puts [format "pd_angle_rad = %.4f" [dict get $fit held pd_angle]]
puts [format "pd_delay_ps = %.2f" [expr {[dict get $fit held pd_delay] * 1e12}]]

# scale Mpd's a3 to every code by its g3 at the code's V_pd
set a3_pd [dict get $fit held a3_pd]
puts [format "model: Mpd's slope factor %.4f" [dict get $scales slope_factor]]
for {set code 0} {$code < 16} {incr code} {
    set point [dict get $scales codes $code]
    dict set fit held a3_pd_$code [expr {$a3_pd * [dict get $point scale]}]
    puts [format "pd_vpd_code%d = %.5f" $code [dict get $point vpd]]
    puts [format "pd_ic_code%d = %.4f" $code [dict get $point ic]]
    puts [format "pd_scale_code%d = %.5f" $code [dict get $point scale]]
}

# write the coefficients
set names {A1 held a1 A2 held a2 A3 off a3 A1_OFF off a1 A2_OFF off a2}
for {set code 0} {$code < 16} {incr code} {
    lappend names A3_PD_$code held a3_pd_$code
}
lappend names PD_DELAY held pd_delay PAD_RATIO held pad_ratio NF_DB held nf_db
set handle [open [file join $folder kobnc_coefficients.svh] w]
puts $handle "// kobnc model coefficients at $corner"
puts $handle "// Generated by model/model.tcl (make model) from the fit at $corner. Do not edit."
set overrides {}
foreach {name state key} $names {
    set value [format %.6g [dict get $fit $state $key]]
    puts $handle "`define KOBNC_$name $value"
    lappend overrides -Pmodel_tb.$name=$value
    puts [format "%s = %s" [string tolower $name] $value]
}
close $handle

# run the model with two tones in Icarus, pd_off and every code
set binary [file join $folder model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $binary -I [file join $root model] {*}$overrides \
               [file join $root model kobnc.sv] [file join $root model model_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $binary > [file join $folder model_tb.log] 2>@1} message]} {
    fail "vvp: $message"
}
if {[catch {
    set tones [read_tones [file join $folder model_tb.log]]
    set model [dict create off [iip3_dbm $tones off -30]]
    for {set code 0} {$code < 16} {incr code} {
        dict set model $code [iip3_dbm $tones code$code -30]
    }
    set model_gain [gain_db $tones code$held_code]
} message]} {
    fail $message
}

# run the transistors' two-tone of the same netlist, pd_off and the codes near the held one
# Three codes either side at tt, where the code row judges them, and one either side elsewhere,
# where the DAC puts each corner's best code, hold the bench's cost down.
set span [expr {$corner eq "tt" ? 3 : 1}]
set first [expr {max(0, $held_code - $span)}]
set last [expr {min(15, $held_code + $span)}]
set states off
for {set code $first} {$code <= $last} {incr code} {
    lappend states $code
}
puts "model: transistor two-tone of [llength $states] states in $groups runs"
if {[catch {twotone_states_run $root $header $netlist $folder twotone $states $groups} transistors]} {
    fail $transistors
}

# pick the best code from the first to the last
proc best_code {iip3 first last} {
    set best $first
    for {set code $first} {$code <= $last} {incr code} {
        if {[dict get $iip3 $code] > [dict get $iip3 $best]} {
            set best $code
        }
    }
    return $best
}

# compare the model with the transistors over the swept codes
set code_error 0
for {set code $first} {$code <= $last} {incr code} {
    set difference [expr {[dict get $model $code] - [dict get $transistors $code]}]
    puts [format "code %2d: model %.2f dBm, transistors %.2f dBm, error %+.2f dB" \
              $code [dict get $model $code] [dict get $transistors $code] $difference]
    set code_error [expr {max($code_error, abs($difference))}]
}
set off_error [expr {[dict get $model off] - [dict get $transistors off]}]
set held_error [expr {[dict get $model $held_code] - [dict get $transistors $held_code]}]
set model_pd_gain [expr {[dict get $model $held_code] - [dict get $model off]}]
set transistor_pd_gain [expr {[dict get $transistors $held_code] - [dict get $transistors off]}]

# compare the gain with the transistors' .ac
set ac_gain [expr {20 * log10([cabs [lindex [dict get $held_log response] 0]])}]
puts [format "model_gain_db = %.3f" $model_gain]
puts [format "ac_gain_db = %.3f" $ac_gain]
puts [format "iip3_off_dbm = %.3f" [dict get $model off]]
puts [format "iip3_dbm = %.3f" [dict get $model $held_code]]
puts [format "iip3_pd_gain_db = %.3f" $model_pd_gain]
puts [format "twotone_iip3_off_dbm = %.3f" [dict get $transistors off]]
puts [format "twotone_iip3_dbm = %.3f" [dict get $transistors $held_code]]
puts [format "twotone_pd_gain_db = %.3f" $transistor_pd_gain]
puts [format "iip3_off_error_db = %.3f" $off_error]
puts [format "iip3_error_db = %.3f" $held_error]
puts [format "pd_gain_error_db = %.3f" [expr {$model_pd_gain - $transistor_pd_gain}]]
puts [format "code_error_db = %.3f" $code_error]
puts "model: best codes over codes $first to $last, and the model's over all 16"
puts "model_best_code = [best_code $model 0 15]"
puts "model_best_swept_code = [best_code $model $first $last]"
puts "twotone_best_code = [best_code $transistors $first $last]"
puts [format "gain_error_db = %.3f" [expr {abs($model_gain - $ac_gain)}]]
