# Model two-tone reader against known logs
source [file join [file dirname [info script]] .. .. model model_im3.tcl]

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

# write a testbench log of every state with pad 1e-2, fundamentals 0.1 and 0.4, and the given products
proc synthesize {path low high {extra {}} {done 1}} {
    set handle [open $path w]
    foreach state [model_states] {
        puts $handle [format "tone %s pad %.9e %.9e" $state 1e9 1e-2]
        foreach {frequency amplitude} [list 0.9e9 $low 1.0e9 0.1 1.1e9 0.4 1.2e9 $high] {
            puts $handle [format "tone %s out %.9e %.9e" $state $frequency $amplitude]
        }
    }
    foreach line $extra {
        puts $handle $line
    }
    if {$done} {
        puts $handle "model_tb: done"
    }
    close $handle
}

# expect a read to fail with a message
proc refused {name path pattern} {
    set failed [catch {read_tones $path} message]
    check $name [expr {$failed && [string match "model_im3: *" $message] && [string match $pattern $message]}] "got: $message"
}

set dir [file join [pwd] model_im3_work]
file delete -force $dir
file mkdir $dir

# recover a known IIP3 from the geometric mean of the fundamentals
puts "reading known logs"
set want [expr {-30 + 10 * log10(0.2 / 1e-5)}]
synthesize $dir/known.log 1e-5 1e-5
set tones [read_tones $dir/known.log]
set got [iip3_dbm $tones code7 -30]
check known_iip3 [expr {[near $got $want 1e-6] && [near $got 13.0103 1e-4]}] "IIP3 = $got, expected $want"
set got [im3_dbc $tones off]
check known_im3 [near $got [expr {2 * (-30 - $want)}] 1e-6] "IM3 = $got dBc"
set got [gain_db $tones code7]
check known_gain [near $got 20.0 1e-6] "gain = $got dB"

# take the larger product in either order
synthesize $dir/low.log 1e-5 2.5e-6
synthesize $dir/high.log 2.5e-6 1e-5
set low [iip3_dbm [read_tones $dir/low.log] off -30]
set high [iip3_dbm [read_tones $dir/high.log] off -30]
check larger_low [near $low $want 1e-6] "IIP3 = $low, expected $want"
check larger_high [near $high $want 1e-6] "IIP3 = $high, expected $want"

# refuse a zero product
synthesize $dir/silent.log 0 0
set failed [catch {iip3_dbm [read_tones $dir/silent.log] code7 -30} message]
check silent_product [expr {$failed && [string match "model_im3: no output at 2F1-F2*" $message]}] "got: $message"

# refuse broken logs
puts "reading broken logs"
refused missing_file $dir/absent.log "*cannot read*"
synthesize $dir/unfinished.log 1e-5 1e-5 {} 0
refused no_done $dir/unfinished.log "*no 'model_tb: done' line*"
synthesize $dir/failed.log 1e-5 1e-5 {"error: model_tb: the tones must be ordered and above zero"}
refused error_line $dir/failed.log "*testbench failed: error: model_tb: the tones*"
synthesize $dir/garbled.log 1e-5 1e-5 {"tone code7 out 1.3e9 1.0e-5x"}
refused garbled_number $dir/garbled.log "*garbled line: tone code7 out 1.3e9 1.0e-5x"
synthesize $dir/nan.log 1e-5 1e-5 {"tone code7 out 1.3e9 nan"}
refused nan_amplitude $dir/nan.log "*garbled line: tone code7 out 1.3e9 nan"
synthesize $dir/short.log 1e-5 1e-5 {"tone code7 out 1.3e9"}
refused field_count $dir/short.log "*garbled line: tone code7 out 1.3e9"
synthesize $dir/negative.log 1e-5 1e-5 {"tone code7 out 1.3e9 -1e-5"}
refused negative_amplitude $dir/negative.log "*garbled line*"
synthesize $dir/stray.log 1e-5 1e-5 {"FATAL: model_tb.sv:80:"}
refused unexpected_line $dir/stray.log "*unexpected line: FATAL*"

# refuse a log that lacks a line
proc drop {source target pattern} {
    set handle [open $source]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set handle [open $target w]
    foreach line $lines {
        if {![string match $pattern $line]} {
            puts $handle $line
        }
    }
    close $handle
}
drop $dir/known.log $dir/no_product.log "tone code7 out 1.2*"
refused missing_product $dir/no_product.log "*state code7 do not hold F2 and both third-order products"
drop $dir/known.log $dir/no_fundamental.log "tone off out 1.0*"
refused missing_fundamental $dir/no_fundamental.log "*no output at F1*state off"
drop $dir/known.log $dir/no_pad.log "tone code7 pad *"
refused missing_pad $dir/no_pad.log "*no pad line in state code7"
drop $dir/known.log $dir/no_state.log "tone off *"
refused missing_state $dir/no_state.log "*no off state"
drop $dir/known.log $dir/no_code.log "tone code3 *"
refused missing_code $dir/no_code.log "*no code3 state"
synthesize $dir/other_state.log 1e-5 1e-5 {"tone code16 out 1.3e9 1e-5"}
refused unknown_state $dir/other_state.log "*garbled line: tone code16*"

file delete -force $dir
