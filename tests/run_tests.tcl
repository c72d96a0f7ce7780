#!/usr/bin/env tclsh
# Measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# read the listed misses
set misses {}
set missfile [file join $root tests known_misses]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

if {[auto_execok ngspice] eq ""} {
    puts "error: ngspice is not on PATH"
    puts "0 passed, 1 failed"
    exit 1
}

# find the figures and errors in a run's output
proc figure {output name} {
    foreach line [split $output \n] {
        if {[regexp "^[string map {. \\.} $name] = (\[-+0-9.eE\]+)\\s*$" $line -> value]
            && [string is double -strict $value]} {
            return $value
        }
    }
    return ""
}

proc has_error {output text} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|no figure|window):} $line] && [string first $text $line] >= 0} {
            return 1
        }
    }
    return 0
}

# count and print one test, a listed miss apart
proc record {name problems} {
    global passed failed listed misses
    if {[llength $problems] == 0} {
        incr passed
        puts "test $name: pass"
    } elseif {$name in $misses} {
        incr failed
        incr listed
        puts "test $name: FAIL (listed miss): [join $problems {; }]"
    } else {
        incr failed
        puts "test $name: FAIL: [join $problems {; }]"
    }
}

cd $cases
set passed 0
set failed 0
set listed 0
foreach deck [lsort [glob -directory $cases *.sp]] {
    set name [file rootname [file tail $deck]]
    set handle [open $deck]
    set text [read $handle]
    close $handle

    # run the case
    set status [catch {exec timeout 120 ngspice -b [file tail $deck] < /dev/null 2>@1} output]
    set output [string map {\r ""} $output]
    if {$status && [string match "*timeout*" $::errorCode]} {
        set output "error: run timed out\n$output"
    }

    # judge each directive
    set problems {}
    set directives 0
    foreach line [split $text \n] {
        if {[regexp {^\* expect ([A-Za-z_0-9]+) (\S+) (\S+)\s*$} $line -> fig want tol]} {
            incr directives
            set got [figure $output $fig]
            if {$got eq ""} {
                lappend problems "$fig missing"
            } elseif {abs($got - $want) > $tol} {
                lappend problems "$fig = $got, expected $want within $tol"
            }
        } elseif {[regexp {^\* expect-error (.+?)\s*$} $line -> wanted]} {
            incr directives
            if {![has_error $output $wanted]} {
                lappend problems "no error '$wanted'"
            }
        } elseif {[regexp {^\* absent-error (.+?)\s*$} $line -> unwanted]} {
            incr directives
            if {[has_error $output $unwanted]} {
                lappend problems "unexpected error '$unwanted'"
            }
        } elseif {[regexp {^\* absent ([A-Za-z_0-9]+)\s*$} $line -> fig]} {
            incr directives
            if {[figure $output $fig] ne ""} {
                lappend problems "$fig printed although its input is bad"
            }
        }
    }
    if {$directives == 0} {
        lappend problems "the case states no expectation"
    }

    record $name $problems
}

# run the Tcl cases, each printing one line a check
foreach script [lsort [glob -nocomplain -directory $cases *.tcl]] {
    set name [file rootname [file tail $script]]
    set status [catch {exec timeout 120 tclsh [file tail $script] < /dev/null 2>@1} output]
    set checks 0
    foreach line [split $output \n] {
        if {[regexp {^check (\S+): (pass|fail)(?:: )?(.*)$} $line -> check verdict detail]} {
            incr checks
            if {$verdict eq "pass"} {
                record $name/$check {}
            } else {
                record $name/$check [list [expr {$detail eq "" ? "failed" : $detail}]]
            }
        }
    }
    if {$status || $checks == 0} {
        record $name [list "the script stopped or reported no check"]
        puts $output
    }
}

puts "$passed passed, $failed failed"
if {$failed > $listed} {
    exit 1
}
