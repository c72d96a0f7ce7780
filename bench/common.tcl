# Command bench helpers

# a plain decimal number, so nan, inf and a failed measure's text are refused
proc is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# true when every value is a plain decimal number
proc all_numbers {values} {
    foreach value $values {
        if {![is_number $value]} {
            return 0
        }
    }
    return 1
}

# held V_pd code from bench/trim_code.spice
proc read_held_code {root} {
    set handle [open [file join $root bench trim_code.spice]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param pd_code = ([0-9]+)$} $text -> code]} {
        error "no held code in bench/trim_code.spice"
    }
    return $code
}

# settings that signoff passes to a command bench
proc signoff_settings {bench} {
    global env
    set result [dict create]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; run it as signoff sim signoff/kobnc.toml $bench --corner tt"
        }
        dict set result $name $env($name)
    }
    return $result
}

# run the decks NAME.sp side by side, one ngspice thread each, and wait for all
proc run_side_by_side {names minutes} {
    foreach name $names {
        file delete -force $name.rc
        exec sh -c "cd [file dirname $name] && ngspice -b [file tail $name].sp > [file tail $name].log 2>&1; echo \$? > [file tail $name].rc" &
    }
    set waited 0
    foreach name $names {
        while {![file exists $name.rc] || [file size $name.rc] == 0} {
            after 1000
            incr waited
            if {$waited > 60 * $minutes} {
                error "the runs took over $minutes minutes"
            }
        }
    }
}

# log of a finished run, refused on an error, a missing figure or a failed exit
proc checked_log {name} {
    set handle [open $name.rc]
    set status [string trim [read $handle]]
    close $handle
    set handle [open $name.log]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp {^(Error|error):} $line] || [string match "no figure:*" $line]} {
            puts $line
            error "[file tail $name].sp failed; see $name.log"
        }
    }
    if {$status != 0} {
        error "ngspice stopped with status $status; see $name.log"
    }
    return $log
}
