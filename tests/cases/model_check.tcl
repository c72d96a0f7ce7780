# Model self-check against the model and broken copies
set root [file normalize [file join [file dirname [info script]] .. ..]]

proc check {name condition detail} {
    if {$condition} {
        puts "check $name: pass"
    } else {
        puts "check $name: fail: $detail"
    }
}

# run the self-check on a model source and return its log
proc self_check {name source} {
    global root dir
    set binary [file join $dir $name.vvp]
    exec iverilog -g2012 -o $binary -I [file join $root model] $source [file join $root model model_check.sv] 2>@1
    return [exec vvp -n $binary 2>@1]
}

# write a copy of the model with one text replaced, which must be present
proc broken_copy {name from to} {
    global root dir
    set handle [open [file join $root model kobnc.sv]]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "the model no longer holds: $from"
    }
    set path [file join $dir $name.sv]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        check tools 0 "$tool is not on PATH"
        exit 1
    }
}
set dir [file join [pwd] model_check_work]
file delete -force $dir
file mkdir $dir

# the model itself passes
puts "running the self-check on the model"
set log [self_check model [file join $root model kobnc.sv]]
check model [regexp {model_check: [0-9]+ checks pass} $log] $log

# each broken copy fails
puts "running the self-check on broken copies"
foreach {name from to pattern} {
    swapped_codes "4'd3: return A3_PD_3;\n            4'd4: return A3_PD_4;"
                  "4'd3: return A3_PD_4;\n            4'd4: return A3_PD_3;" "*code 3 at*"
    code_read_when_off "assign a3_post = pd_off ? 0.0 : a3_pd(code);"
                       "assign a3_post = a3_pd(code);" "*pd_off with code*"
    unknown_code_passes "(pd_off !== 1'b1 && \$isunknown(code))" "1'b0" "*unknown code with pd_off low*"
    unknown_code_when_off "(pd_off !== 1'b1 && \$isunknown(code))" "\$isunknown(code)" "*pd_off with an unknown code*"
} {
    if {[catch {self_check $name [broken_copy $name $from $to]} log]} {
        check $name 0 $log
        continue
    }
    check $name [expr {[string match "*checks failed*" $log] && [string match $pattern $log]}] $log
}

file delete -force $dir
