# Two-tone IIP3 of several pin states

source [file join [file dirname [info script]] common.tcl]

# write one deck for a group of states, each "off" or a code
proc twotone_states_deck {root header netlist states} {
    set text "kobnc two-tone IIP3, states $states\n"
    append text [macro_includes $root $header $netlist [list $root/bench/twotone_source.spice]]
    append text ".include $root/bench/operating_point.ctl\n"
    append text {.control
if $?meas_error
  echo "no figure: twotone states: no run, see the errors above"
  quit
end
save v(outp) v(outn)
.endc
}
    foreach state $states {
        if {$state eq "off"} {
            set pins "alterparam pd_off_level = 1\nalterparam pd_code = 0"
        } else {
            set pins "alterparam pd_off_level = 0\nalterparam pd_code = $state"
        }
        # set the tolerances after the reset, which drops them
        append text ".control\n$pins\nreset\noption reltol=1e-5 abstol=1e-13 vntol=1e-8\ntran 2p 50n 0 2p\n.endc\n"
        append text ".include $root/bench/twotone_window.ctl\n"
        append text ".include $root/bench/measure/twotone.ctl\n"
        append text ".control\nif \$?meas_error\n  echo \"no figure: twotone states: state $state\"\n  unset meas_error\n"
        append text "else\n  echo \"state $state iip3_dbm = \$&twotone_iip3_dbm\"\nend\n.endc\n"
    }
    append text ".end\n"
    return $text
}

# run the states in groups side by side, one thread each, and return state -> IIP3 in dBm
proc twotone_states_run {root header netlist folder prefix states groups} {
    set size [expr {([llength $states] + $groups - 1) / $groups}]
    set runs {}
    for {set first 0} {$first < [llength $states]} {incr first $size} {
        set name [file join $folder ${prefix}_[llength $runs]]
        set handle [open $name.sp w]
        puts -nonewline $handle [twotone_states_deck $root $header $netlist \
                                     [lrange $states $first [expr {$first + $size - 1}]]]
        close $handle
        lappend runs $name
    }
    run_side_by_side $runs 60

    # collect the IIP3 of every state
    set iip3 [dict create]
    foreach name $runs {
        set log [checked_log $name]
        foreach line [split $log \n] {
            if {[regexp {^state (\S+) iip3_dbm = (\S+)$} $line -> state value]} {
                if {![is_number $value]} {
                    error "garbled line in [file tail $name].log: $line"
                }
                dict set iip3 $state $value
            }
        }
    }
    foreach state $states {
        if {![dict exists $iip3 $state]} {
            error "no IIP3 for state $state"
        }
    }
    return $iip3
}
