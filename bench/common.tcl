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

# solve a small linear system by Gaussian elimination with pivoting
proc linear_solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "a singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# least-squares coefficients of values against rows of basis functions, by the normal equations
proc least_squares {bases values} {
    set size [llength [lindex $bases 0]]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach basis $bases value $values {
        for {set i 0} {$i < $size} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $value}]
            for {set k 0} {$k < $size} {incr k} {
                lset normal $i $k [expr {[lindex $normal $i $k] + [lindex $basis $i] * [lindex $basis $k]}]
            }
        }
    }
    return [linear_solve $normal $right]
}

# include lines for the whole macro on its fixture, with the run's header and netlist
proc macro_includes {root header netlist {extra {}}} {
    set text ""
    foreach file [concat [list $header $netlist $root/spice/coil.spice $root/spice/kobnc.spice \
                              $root/bench/fixture.spice $root/bench/pins_static.spice] $extra] {
        append text ".include $file\n"
    }
    return $text
}
