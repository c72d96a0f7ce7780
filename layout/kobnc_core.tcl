# kobnc core layout

# Device sizes as in spice/kobnc_core.spice and spice/kobnc_dac.spice. A MOS
# width is the total over its fingers, as in the netlist.
set size(M1)    {w 48 l 0.15 nf 16}
set size(M1c)   {w 72 l 0.15 nf 16}
set size(R1)    {w 5.73 l 5.42 count 2}
set size(M1r)   {w 6 l 0.15 nf 2}
set size(M1rc)  {w 9 l 0.15 nf 2}
set size(Rsc)   {w 1.41 l 2.0}
set size(Cib1)  {w 27 l 27 count 2}
set size(Rg1)   {w 0.35 l 20}
set size(Cg1)   {w 27 l 27 count 3}
set size(Cc2)   {w 27 l 27 count 3}
set size(Rg2)   {w 0.35 l 60}
set size(M2)    {w 100 l 0.15 nf 25 count 4}
set size(Mcas)  {w 400 l 0.15 nf 100 units 4}
set size(Ccas)  {w 20 l 20}
set size(R2)    {w 5.73 l 3.7 count 6}
set size(Mb2)   {w 4 l 0.15 nf 1 count 2}
set size(Mb2c)  {w 4 l 0.15 nf 1 count 2}
set size(Rb2)   {w 1.41 l 2}
set size(Cpd)   {w 20 l 20}
set size(Rpd)   {w 0.35 l 60}
set size(Mpd)   {w 54 l 0.3 nf 18}
set size(Mtrack) {w 100 l 0.15 nf 25 count 2}
set size(Ra)    {w 0.35 l 15.7 count 4}
set size(Rb)    {w 1.41 l 4.75 count 10}
set size(Ru)    {w 1.41 l 4.75 count 16}
set size(Minv_p) {w 1 l 0.15 nf 1}
set size(Minv_n) {w 0.5 l 0.15 nf 1}
set size(Msw)   {w 1 l 0.15 nf 1}

# The outn padding is re-tuned after extraction so that R1*C1 = R2*C2. Its
# width must stay a whole number of 5 um fingers.
set pad_width 165
set pad_finger 5
if {fmod($pad_width, $pad_finger) > 1e-6} {error "the outn padding, $pad_width um, is not a whole number of $pad_finger um fingers"}
set size(Mpad)  [list w $pad_width l 1 nf [expr {$pad_width / $pad_finger}]]

# The CS row dummies have no netlist entry: every terminal is on vss.
set size(Mdummy) {w 8 l 0.15 nf 2}

# Shared-diffusion runs, by the net of each strip and each gate, west to east.
# M1's run: two dummies, eight M1 fingers, the replica pair on its own centre
# strip, eight M1 fingers, two dummies.
set m1_strips [concat {vss vss} [lrepeat 4 rf_in d1] {rf_in r1} [lrepeat 4 rf_in d1] {rf_in vss vss}]
set m1_gates [concat {vss vss} [lrepeat 8 g1] {b1 b1} [lrepeat 8 g1] {vss vss}]
# The cascode run above it, at the cascode's finger: two dummies, eight M1c
# fingers, the replica cascode pair between two dummies, eight M1c fingers,
# two dummies. The middle dummies part d1 from r1, with their gates on r1.
set m1c_strips [concat {vss vss} [lrepeat 4 d1 outp] {d1 r1 b1 r1} [lrepeat 4 d1 outp] {d1 vss vss}]
set m1c_gates [concat {vss vss} [lrepeat 8 ib1] {r1 ib1 ib1 r1} [lrepeat 8 ib1] {vss vss}]
# The CS mirror and its cascode: the two fingers at the centre of ten, four
# dummies a side, at M2's pitch.
set mb_strips [concat [lrepeat 5 vss] db2 [lrepeat 5 vss]]
set mb_gates [concat [lrepeat 4 vss] {vb2 vb2} [lrepeat 4 vss]]
set mbc_strips [concat [lrepeat 4 vss] {db2 ib2 db2} [lrepeat 4 vss]]
set mbc_gates [concat [lrepeat 4 vss] {vcas vcas} [lrepeat 4 vss]]

# check each device's fingers in its run against its size
proc finger {entry} {
    return [expr {[dict get $entry w] / double([dict get $entry nf])}]
}
foreach {names run_size gates net} [list M1 M1 $m1_gates g1 M1r M1 $m1_gates b1 {M1c M1rc} M1c $m1c_gates ib1 \
        Mb2 Mb2 $mb_gates vb2 Mb2c Mb2c $mbc_gates vcas] {
    set unit [finger $size($run_size)]
    set netlist 0.0
    foreach name $names {
        set entry $size($name)
        if {abs([finger $entry] - $unit) > 1e-6} {error "$name: fingers of [finger $entry] um in a run of $unit um"}
        set count [expr {[dict exists $entry count] ? [dict get $entry count] : 1}]
        set netlist [expr {$netlist + [dict get $entry w] * $count}]
    }
    set drawn [expr {[llength [lsearch -all $gates $net]] * $unit}]
    if {abs($drawn - $netlist) > 1e-6} {
        error "$names: $drawn um drawn in the run, $netlist um in the netlist"
    }
}

# set the paths
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set cells [file join $out cells]
file delete -force $cells
file mkdir $cells

# geometry helpers, in microns
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return "[grid $value]um"
}

# Cuts are kept to even multiples of 5 nm on each side, or Magic can fail to
# centre a cut on the grid and silently leave the via out of the GDS.
proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    if {$layer in {mcon via1 via2 via3 via4}} {
        if {round(($right - $left) * 200) % 2} {set right [expr {$right + 0.005}]}
        if {round(($top - $bottom) * 200) % 2} {set top [expr {$top + 0.005}]}
    }
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

set metal {li m1 m2 m3 m4 m5}
set cut {mcon via1 via2 via3 via4}
# inset of each cut inside its metals, enough for the one-direction overlaps
set inset {0.06 0.06 0.05 0.06 0.13}

# Fill a rectangle with metals from level low to level high and the cuts between.
proc stack {low high x1 y1 x2 y2} {
    global metal cut inset
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metal $level] $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set d [lindex $inset $level]
        rect [lindex $cut $level] [expr {min($x1, $x2) + $d}] [expr {min($y1, $y2) + $d}] \
            [expr {max($x1, $x2) - $d}] [expr {max($y1, $y2) - $d}]
    }
}

# A via stack centred on a point, the smallest that holds every cut.
proc via {low high x y} {
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    set half 0.25
    if {$high > 4} {set half 0.8}
    stack $low $high [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A Manhattan path of the given width through a list of points.
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc pin {name layer x y {half_x 0.1} {half_y 0.1}} {
    box values [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] [um [expr {$x + $half_x}]] [um [expr {$y + $half_y}]]
    label $name c $layer
    port make
}

# A label on a net inside the core, so that the extracted netlist keeps its name.
proc tag {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# device cells

# Read the rectangles of a saved cell back, by layer, in microns.
proc read_mag {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set scale 0.01
    regexp {magscale (\d+) (\d+)} $text -> numerator denominator
    if {[info exists numerator]} {set scale [expr {0.01 * $numerator / $denominator}]}
    set shapes [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $shapes
}

# Draw one generator cell per size and keep its shapes.
proc device {cell generator parameters} {
    global cells shapes top
    if {[info exists shapes($cell)]} return
    load $cell
    set drawn [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $drawn
    set here [pwd]
    cd $cells
    save $cell
    cd $here
    set shapes($cell) [read_mag [file join $cells $cell].mag]
    load $top
}

# Place a cell with its origin at x y; orientations are Magic's (90 turns clockwise).
proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    return [list $cell $x $y $orient]
}

proc turn {orient x y} {
    switch -- $orient {
        0   {return [list $x $y]}
        h   {return [list [expr {-$x}] $y]}
        v   {return [list $x [expr {-$y}]]}
        90  {return [list $y [expr {-$x}]]}
        270 {return [list [expr {-$y}] $x]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
    }
}

# The rectangles of one layer of a placed cell, in the top cell.
proc shapes_of {instance layer} {
    global shapes
    lassign $instance cell x0 y0 orient
    set found {}
    if {![dict exists $shapes($cell) $layer]} {return {}}
    foreach r [dict get $shapes($cell) $layer] {
        lassign $r x1 y1 x2 y2
        lassign [turn $orient $x1 $y1] ax ay
        lassign [turn $orient $x2 $y2] bx by
        lappend found [list [expr {min($ax, $bx) + $x0}] [expr {min($ay, $by) + $y0}] \
            [expr {max($ax, $bx) + $x0}] [expr {max($ay, $by) + $y0}]]
    }
    return $found
}

proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc by_x {a b} {
    expr {[lindex $a 0] < [lindex $b 0] ? -1 : ([lindex $a 0] > [lindex $b 0] ? 1 : 0)}
}

proc by_y {a b} {
    expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1] ? 1 : 0)}
}

# MOS units

# Generator parameters for one unit of a device: the finger width from the total.
proc mos_parameters {entry {units 1}} {
    set nf [expr {[dict get $entry nf] / $units}]
    set w [expr {[dict get $entry w] / double([dict get $entry nf])}]
    return [list w $w l [dict get $entry l] nf $nf]
}

# Generator parameters for a shared-diffusion run at a device's finger size.
proc run_parameters {entry gates} {
    set w [expr {[dict get $entry w] / double([dict get $entry nf])}]
    return [list w $w l [dict get $entry l] nf [llength $gates]]
}

# The diffusion contacts of a placed MOS, left to right.
proc strips {instance} {
    set found {}
    foreach layer {ndiffc pdiffc} {
        foreach r [shapes_of $instance $layer] {lappend found $r}
    }
    return [lsort -command by_x $found]
}

proc ring {instance} {
    set found {}
    foreach layer {psubdiff psubdiffcont nsubdiff nsubdiffcont} {
        foreach r [shapes_of $instance $layer] {lappend found $r}
    }
    return [bbox $found]
}

# Wire the inside of a unit with fingers 3 um or wider: gate contacts to metal2
# bars above and below, joined by a metal3 strap left of the unit; diffusion
# strips to two metal2 bars, the upper one on strips of the given parity.
proc wire_unit {instance upper} {
    set list [strips $instance]
    lassign [lindex $list 0] a ylow b yhigh
    set ylow [expr {$ylow - 0.06}]
    set yhigh [expr {$yhigh + 0.06}]
    set ymid [expr {($ylow + $yhigh) / 2.0}]
    set first [lindex [centre [lindex $list 0]] 0]
    set last [lindex [centre [lindex $list end]] 0]
    set strap [expr {$first - 0.7}]

    # gate rows
    set pads [shapes_of $instance polycont]
    set result [dict create strap $strap first $first last $last ylow $ylow yhigh $yhigh ring [ring $instance]]
    foreach side {top bottom} {
        set row {}
        foreach pad $pads {
            lassign [centre $pad] x y
            if {($side eq "top") == ($y > $ymid)} {lappend row $pad}
        }
        set row [lsort -command by_x $row]
        lassign [lindex $row 0] x1 y1 x2 y2
        if {$side eq "top"} {
            set y1 [expr {$y1 - 0.03}]
            set y2 [expr {$y1 + 0.26}]
        } else {
            set y2 [expr {$y2 + 0.03}]
            set y1 [expr {$y2 - 0.26}]
        }
        set xa [expr {[lindex [centre [lindex $row 0]] 0] - 0.25}]
        set xb [expr {[lindex [centre [lindex $row end]] 0] + 0.25}]
        rect m1 $xa $y1 $xb $y2
        rect m2 [expr {$strap - 0.21}] $y1 $xb $y2
        foreach pad $row {
            set x [lindex [centre $pad] 0]
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
        set yc [expr {($y1 + $y2) / 2.0}]
        rect m2 [expr {$strap - 0.21}] [expr {$yc - 0.21}] [expr {$strap + 0.21}] [expr {$yc + 0.21}]
        rect m3 [expr {$strap - 0.2}] [expr {$yc - 0.2}] [expr {$strap + 0.2}] [expr {$yc + 0.2}]
        rect via2 [expr {$strap - 0.14}] [expr {$yc - 0.14}] [expr {$strap + 0.14}] [expr {$yc + 0.14}]
        dict set result $side $yc
    }
    rect m3 [expr {$strap - 0.2}] [dict get $result bottom] [expr {$strap + 0.2}] [dict get $result top]

    # diffusion bars
    set x1 [expr {$first - 0.13}]
    set x2 [expr {$last + 0.13}]
    set upperbar [list $x1 [expr {$ymid + 0.15}] $x2 [expr {$yhigh - 0.1}]]
    set lowerbar [list $x1 [expr {$ylow + 0.1}] $x2 [expr {$ymid - 0.15}]]
    rect m2 {*}$upperbar
    rect m2 {*}$lowerbar
    # Pad the metal1 0.03 um past both ends of each via1. The strip's metal1
    # is narrower than via1, and where the cut array fills the via, as on
    # 5 um fingers, Magic reads the GDS back with too little overlap.
    set index 0
    foreach strip $list {
        set x [lindex [centre $strip] 0]
        if {$index % 2 == $upper} {
            set y1 [expr {$ymid + 0.18}]
            set y2 [expr {$yhigh - 0.13}]
        } else {
            set y1 [expr {$ylow + 0.13}]
            set y2 [expr {$ymid - 0.18}]
        }
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        incr index
    }
    dict set result upper $upperbar
    dict set result lower $lowerbar
    return $result
}

# A metal3 island over a bar, clear of the gate strap, with via2 below and
# optionally via3 to metal4 above.
proc island {unit bar {up 0}} {
    lassign [dict get $unit $bar] x1 y1 x2 y2
    set x1 [expr {[dict get $unit strap] + 0.55}]
    return [island_over [list $x1 $y1 $x2 $y2] $bar $up]
}

proc island_over {bar half up} {
    lassign $bar x1 y1 x2 y2
    if {$half eq "upper"} {set y1 [expr {$y1 + 0.05}]} else {set y2 [expr {$y2 - 0.05}]}
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    if {$up} {
        rect m4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Metal3 straps from a bar to a height, via2 at the bar; the strap x places are returned.
proc straps {unit bar y count {width 0.5}} {
    lassign [dict get $unit $bar] x1 y1 x2 y2
    set left [expr {[dict get $unit strap] + 0.75}]
    set right [expr {$x2 - 0.25}]
    return [straps_over [dict get $unit $bar] $bar $left $right $y $count $width]
}

proc straps_over {bar half left right y count width} {
    lassign $bar x1 y1 x2 y2
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        if {$count == 1} {
            set x [expr {($left + $right) / 2.0}]
        } else {
            set x [expr {$left + ($right - $left) * $i / ($count - 1.0)}]
        }
        set x [grid $x]
        set half_width [expr {$width / 2.0}]
        rect via2 [expr {$x - $half_width + 0.06}] [expr {$y1 + 0.05}] [expr {$x + $half_width - 0.06}] [expr {$y2 - 0.05}]
        set from [expr {$half eq "upper" ? $y1 + 0.05 : $y2 - 0.05}]
        if {$y > $from} {
            rect m3 [expr {$x - $half_width}] [expr {$y1}] [expr {$x + $half_width}] $y
        } else {
            rect m3 [expr {$x - $half_width}] $y [expr {$x + $half_width}] $y2
        }
        lappend places $x
    }
    return $places
}

# Wire a run whose fingers belong to different devices, from the net of each
# strip and each gate, west to east. A strip goes to the upper metal2 bar if
# its net is in upper and to the lower one otherwise, and a bar breaks where
# its net changes. A gate on the net of a strip beside it is tied to that
# strip on metal1. The other gates go to metal2 rows above and below the run,
# one net to a row, each ending in a via2 pad at the west or the east strap
# as ends gives; rows that end at the same strap are joined on metal3. A gate
# on a net in taps gets its own metal2 pad and breaks its row, whose part
# east of the tap then ends at the east strap; the taps are returned for the
# caller to wire.
proc wire_run {instance strip_nets gate_nets upper ends {taps {}}} {
    set list [strips $instance]
    if {[llength $list] != [llength $strip_nets] || [llength $list] != [llength $gate_nets] + 1} {
        error "[lindex $instance 0] has [llength $list] strips, not [llength $strip_nets] strip and [llength $gate_nets] gate nets"
    }
    lassign [lindex $list 0] -> ylow -> yhigh
    set ylow [expr {$ylow - 0.06}]
    set yhigh [expr {$yhigh + 0.06}]
    set ymid [expr {($ylow + $yhigh) / 2.0}]
    set xs {}
    foreach strip $list {lappend xs [lindex [centre $strip] 0]}
    set result [dict create w [expr {[lindex $xs 0] - 0.7}] e [expr {[lindex $xs end] + 0.7}] \
        first [lindex $xs 0] last [lindex $xs end] ylow $ylow yhigh $yhigh ring [ring $instance]]

    # sort the gate contacts into tied and routed, by row
    set rows [dict create top {} bottom {}]
    foreach pad [lsort -command by_x [shapes_of $instance polycont]] {
        lassign [centre $pad] x y
        set finger 0
        while {[lindex $xs [expr {$finger + 1}]] < $x} {incr finger}
        set net [lindex $gate_nets $finger]
        set side [expr {$y > $ymid ? "top" : "bottom"}]
        set tie ""
        foreach strip [list $finger [expr {$finger + 1}]] {
            if {$tie eq "" && [lindex $strip_nets $strip] eq $net} {set tie $strip}
        }
        dict lappend rows $side [list $x $net $pad $tie]
    }

    # tie gates to their strips: the strip's metal1 runs on to the contact
    foreach side {top bottom} {
        foreach item [dict get $rows $side] {
            lassign $item x net pad tie
            if {$tie eq ""} continue
            lassign $pad px1 py1 px2 py2
            set xt [lindex $xs $tie]
            if {$side eq "top"} {
                rect m1 [expr {$xt - 0.115}] [expr {$yhigh - 0.1}] [expr {$xt + 0.115}] [expr {$py2 + 0.03}]
            } else {
                rect m1 [expr {$xt - 0.115}] [expr {$py1 - 0.03}] [expr {$xt + 0.115}] [expr {$ylow + 0.1}]
            }
            rect m1 $xt [expr {$py1 - 0.03}] $x [expr {$py2 + 0.03}]
        }
    }

    # gate rows: metal1 over each group of routed contacts, metal2 to the strap
    set reached {}
    set tapped {}
    foreach side {top bottom} {
        set routed {}
        set groups {}
        set group {}
        set parts {{}}
        set row_taps {}
        foreach item [dict get $rows $side] {
            set tap [expr {[lindex $item 1] in $taps}]
            if {[lindex $item 3] eq "" && !$tap} {
                lappend routed $item
                lappend group $item
                lset parts end [concat [lindex $parts end] [list $item]]
                continue
            }
            if {[llength $group]} {
                lappend groups $group
                set group {}
            }
            if {$tap} {
                lappend row_taps $item
                if {[llength [lindex $parts end]]} {lappend parts {}}
            }
        }
        if {[llength $group]} {lappend groups $group}
        set parts [lsearch -all -inline -not $parts {}]
        if {[llength $parts] > 2} {error "[lindex $instance 0]: the $side row breaks into [llength $parts] parts"}
        if {![llength $routed] && ![llength $row_taps]} continue
        set nets [lsort -unique [lmap item $routed {lindex $item 1}]]
        if {[llength $nets] > 1} {error "[lindex $instance 0]: the $side row carries $nets"}
        lassign [lindex [concat $routed $row_taps] 0 2] x1 y1 x2 y2
        if {$side eq "top"} {
            set y1 [expr {$y1 - 0.03}]
            set y2 [expr {$y1 + 0.26}]
        } else {
            set y2 [expr {$y2 + 0.03}]
            set y1 [expr {$y2 - 0.26}]
        }
        set yc [expr {($y1 + $y2) / 2.0}]
        foreach group $groups {
            rect m1 [expr {[lindex $group 0 0] - 0.25}] $y1 [expr {[lindex $group end 0] + 0.25}] $y2
        }
        foreach item $routed {
            set x [lindex $item 0]
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
        foreach item $row_taps {
            set x [lindex $item 0]
            rect m1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            rect m2 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
            lappend tapped [list [lindex $item 1] $side $x $yc $y1 $y2]
        }
        set index 0
        foreach part $parts {
            set end [dict get $ends $side]
            if {[llength $parts] == 2} {set end [lindex {w e} $index]}
            set strap [dict get $result $end]
            if {$end eq "w"} {
                rect m2 [expr {$strap - 0.21}] $y1 [expr {[lindex $part end 0] + 0.25}] $y2
            } else {
                rect m2 [expr {[lindex $part 0 0] - 0.25}] $y1 [expr {$strap + 0.21}] $y2
            }
            rect m2 [expr {$strap - 0.21}] [expr {$yc - 0.21}] [expr {$strap + 0.21}] [expr {$yc + 0.21}]
            rect m3 [expr {$strap - 0.2}] [expr {$yc - 0.2}] [expr {$strap + 0.2}] [expr {$yc + 0.2}]
            rect via2 [expr {$strap - 0.14}] [expr {$yc - 0.14}] [expr {$strap + 0.14}] [expr {$yc + 0.14}]
            dict lappend reached $end $side
            incr index
        }
        dict set result $side $yc
    }
    foreach end {w e} {
        if {[dict exists $reached $end] && [llength [dict get $reached $end]] == 2} {
            set strap [dict get $result $end]
            rect m3 [expr {$strap - 0.2}] [dict get $result bottom] [expr {$strap + 0.2}] [dict get $result top]
        }
    }
    dict set result taps $tapped

    # diffusion bars, each strip's via1 in its own half as in wire_unit
    set bars {}
    foreach half {upper lower} {
        if {$half eq "upper"} {
            set y1 [expr {$ymid + 0.15}]
            set y2 [expr {$yhigh - 0.1}]
            set v1 [expr {$ymid + 0.18}]
            set v2 [expr {$yhigh - 0.13}]
        } else {
            set y1 [expr {$ylow + 0.1}]
            set y2 [expr {$ymid - 0.15}]
            set v1 [expr {$ylow + 0.13}]
            set v2 [expr {$ymid - 0.18}]
        }
        set net ""
        foreach x $xs strip_net $strip_nets {
            if {($strip_net in $upper) != ($half eq "upper")} continue
            if {$strip_net ne $net} {
                if {$net ne ""} {lappend bars [list $net $half [list $bx1 $y1 $bx2 $y2]]}
                set net $strip_net
                set bx1 [expr {$x - 0.13}]
            }
            set bx2 [expr {$x + 0.13}]
            rect m1 [expr {$x - 0.13}] [expr {$v1 - 0.03}] [expr {$x + 0.13}] [expr {$v2 + 0.03}]
            rect via1 [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] $v2
        }
        if {$net ne ""} {lappend bars [list $net $half [list $bx1 $y1 $bx2 $y2]]}
    }
    foreach bar $bars {rect m2 {*}[lindex $bar 2]}
    dict set result bars $bars
    return $result
}

# The bars of a wired run on one net, west to east.
proc bars_of {run net} {
    set found {}
    foreach bar [dict get $run bars] {
        if {[lindex $bar 0] eq $net} {lappend found $bar}
    }
    if {![llength $found]} {error "no bar on $net"}
    return $found
}

proc run_island {bar {up 0}} {
    lassign $bar net half rect
    return [island_over $rect $half $up]
}

# Straps over one bar of a run, kept 0.25 um in from its ends.
proc run_straps {bar y count {width 0.5}} {
    lassign $bar net half rect
    lassign $rect x1 y1 x2 y2
    set left [expr {min($x1 + 0.25, ($x1 + $x2) / 2.0)}]
    set right [expr {max($x2 - 0.25, ($x1 + $x2) / 2.0)}]
    return [straps_over $rect $half $left $right $y $count $width]
}

# A metal3 to metal4 via on a strap or strip end, 0.32 square.
proc via3_at {x y} {
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# A via1 on a generator's 0.23 um metal1 strip, with metal1 widened around it
# and metal2 wider on the given sides.
proc via1_on_strip {x y {sides {w e}}} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    set west [expr {"w" in $sides ? 0.16 : 0.13}]
    set east [expr {"e" in $sides ? 0.16 : 0.13}]
    rect m2 [expr {$x - $west}] [expr {$y - 0.16}] [expr {$x + $east}] [expr {$y + 0.16}]
}

proc resistor_generator {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

# Join the units of a placed resistor array in series, unit 0 at the west end
# and the links on top and bottom in turn; returns its bottom and top pads.
proc chain {instance} {
    set pads [lsort -command by_x [shapes_of $instance viali]]
    set bottom {}
    set top {}
    foreach {a b} $pads {
        if {[lindex $a 1] > [lindex $b 1]} {lassign [list $b $a] a b}
        lappend bottom $a
        lappend top $b
    }
    for {set i 0} {$i + 1 < [llength $bottom]} {incr i} {
        if {$i % 2 == 0} {set side $top} else {set side $bottom}
        lassign [lindex $side $i] -> y1 x1 y2
        lassign [lindex $side [expr {$i + 1}]] x2
        rect m1 [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2
    }
    return [list $bottom $top]
}

# The via3 strips on a placed MIM's bottom-plate contact.
proc plate_strips {instance} {
    set found {}
    foreach r [shapes_of $instance via3] {
        lassign $r x1 y1 x2 y2
        if {$x2 - $x1 < 1.0} {lappend found $r}
    }
    return $found
}

# open the top cell
set top kobnc_core
load $top

# draw one cell for each device size
# XMtrack's units are M2's own cell.
if {[mos_parameters $size(Mtrack)] ne [mos_parameters $size(M2)]} {error "XMtrack's unit differs from M2's"}
device kobnc_m1 sky130_fd_pr__nfet_01v8 [run_parameters $size(M1) $m1_gates]
device kobnc_m1c sky130_fd_pr__nfet_01v8 [run_parameters $size(M1c) $m1c_gates]
device kobnc_m2 sky130_fd_pr__nfet_01v8 [mos_parameters $size(M2)]
device kobnc_mcas sky130_fd_pr__nfet_01v8 [mos_parameters $size(Mcas) [dict get $size(Mcas) units]]
device kobnc_mb sky130_fd_pr__nfet_01v8 [run_parameters $size(Mb2) $mb_gates]
device kobnc_mbc sky130_fd_pr__nfet_01v8 [run_parameters $size(Mb2c) $mbc_gates]
device kobnc_dummy sky130_fd_pr__nfet_01v8 [mos_parameters $size(Mdummy)]
device kobnc_mpd sky130_fd_pr__nfet_01v8 [mos_parameters $size(Mpd)]
device kobnc_mpad sky130_fd_pr__nfet_01v8 [mos_parameters $size(Mpad)]
foreach name {R1 R2} {
    set entry $size($name)
    device kobnc_[string tolower $name] [resistor_generator [dict get $entry w]] \
        [list w [dict get $entry w] l [dict get $entry l] nx [dict get $entry count]]
}
foreach name {Rg1 Rsc Rg2 Rb2 Rpd} {
    set entry $size($name)
    device kobnc_[string tolower $name] [resistor_generator [dict get $entry w]] \
        [list w [dict get $entry w] l [dict get $entry l]]
}
foreach name {Cg1 Cib1 Cc2 Ccas Cpd} {
    set entry $size($name)
    set count [expr {[dict exists $entry count] ? [dict get $entry count] : 1}]
    device kobnc_[string tolower $name] sky130_fd_pr__cap_mim_m3_1 \
        [list w [dict get $entry w] l [dict get $entry l] ny $count]
}

# floorplan
# The core is mirrored about x = 0 where rf_in runs on metal5: the CG side
# (M1, its cascode, R1, pk1) lies west and the CS side (M2, cascode, R2, pk2)
# east, with the MIM columns Cg1 and Cc2 either side of the axis. M1 and its
# replica share one run, and the CG cascode and the replica's cascode share
# the run above it, with the ib1 bias (Rsc, Rg1 and the Cib1 column) west of
# both. The CS mirror is the centre of M2's row and its cascode the centre of
# the cascode row. The outn padding nfet lies east of R2. XMtrack's two M2 units sit under the CS row,
# just below the g2 and vb2 lines, with Rg2 under them, and a metal5 sheet
# joins the row's source plate to the vss bus over all of them. The DAC,
# Mpd, Cpd and Rpd lie south of the vss bus.
set ycs 0.0
set ycas 8.5
set xcs 40.0
set vss_bus {-25.5 -23.0}
set g_line {-5.0 -4.0}
set vb2_line {-6.6 -5.6}
set ib2_y 11.85
set vcas_line {12.4 13.2}
set out_bottom 13.8
set ibt_x 36.5
set ibt_y [expr {[lindex $vss_bus 0] - 3.75}]

# place the CS row: dummy, M2 M2, mirror run, M2 M2, dummy
set order {dummy M2_1 M2_2 Mb2 M2_3 M2_4 dummy}
set cursor $xcs
set row {}
foreach name $order {
    switch -glob -- $name {
        dummy {set cell kobnc_dummy}
        M2_*  {set cell kobnc_m2}
        Mb2*  {set cell kobnc_mb}
    }
    set probe [list $cell 0 0 0]
    set left [expr {min([lindex [ring $probe] 0], [lindex [centre [lindex [strips $probe] 0]] 0] - 0.92)}]
    set right [lindex [ring $probe] 2]
    if {$name eq "Mb2"} {
        set right [expr {max($right, [lindex [centre [lindex [strips $probe] end]] 0] + 0.92)}]
    }
    set x [grid [expr {$cursor - $left}]]
    lappend row $name [place $cell $x $ycs]
    set cursor [expr {$x + $right + 1.0}]
}
set row_end $cursor

# place the cascode row above, unit by unit over M2 and the mirror
set cascode {}
foreach {name instance} $row {
    set x [lindex $instance 1]
    switch -glob -- $name {
        M2_* {lappend cascode Mcas[string index $name end] [place kobnc_mcas $x $ycas]}
        Mb2  {lappend cascode Mb2c [place kobnc_mbc $x $ycas]}
    }
}

# wire the CS row
# The sources sit on the vss plate, metal4 and metal5 over the row joined by
# a via4 array. A metal5 sheet the width of the plate carries it down to the
# vss bus, and the vss pin is the stretch of bus under the sheet, so the top
# level meets the supply where M2's current lands. Only capacitance is
# extracted, so the resistance from M2's sources to the pin is estimated here:
#   sources: each M2 unit reaches the plate through 120 via2 and 120 via3
#     cuts of 3.41 ohm, 0.057 ohm, and the four units 0.014 ohm
#   plate and sheet: met5 at 0.029 ohm/sq, 81 um wide, from the source
#     islands 23 um down to the pin's centre line, 0.29 squares or 0.008
#     ohm straight down, and 0.009 ohm by a resistive grid of the sheet fed
#     over the four units' stretches
#   total 0.023 ohm, so gm2 * Rw is about 0.2% with gm2 near 80 mS.
# The same grid gives 0.035 ohm for the sheet, 0.049 ohm in all, if the top
# level lands on only 2.5 um at the middle of the pin.
set plate [list [expr {$xcs - 4.5}] -3.2 [expr {$row_end + 3.5}] 3.2]
rect m4 {*}$plate
rect m5 {*}$plate
lassign $plate x1 y1 x2 y2
rect via4 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
set g2_straps {}
set vb2_straps {}
set d2_places {}
foreach {name instance} $row {
    if {$name ne "Mb2"} {
        set unit [wire_unit $instance 0]
        set strap [dict get $unit strap]
    }
    switch -glob -- $name {
        dummy {
            island $unit upper 1
            island $unit lower 1
            rect via3 [expr {$strap - 0.16}] -0.5 [expr {$strap + 0.16}] 0.5
        }
        M2_* {
            island $unit lower 1
            lappend d2_places $name [straps $unit upper [expr {$ycas - 0.3}] 6]
            path m3 0.4 [list $strap [dict get $unit bottom] $strap [expr {[lindex $g_line 0] + 0.1}]]
            via3_at $strap [expr {[lindex $g_line 0] + 0.5}]
            lappend g2_straps $strap
        }
        Mb2 {
            set run [wire_run $instance $mb_strips $mb_gates {db2} {bottom w top e}]
            run_island [lindex [bars_of $run vss] 0] 1
            lappend d2_places db2 [run_straps [lindex [bars_of $run db2] 0] [expr {$ycas - 0.3}] 1]
            # Mb2a's gate leaves by the bottom row at the west strap, Mb2b's by the top row at the east one
            foreach {side end} {bottom w top e} {
                set x [dict get $run $end]
                path m3 0.4 [list $x [dict get $run $side] $x [expr {[lindex $vb2_line 0] + 0.1}]]
                via3_at $x [expr {[lindex $vb2_line 0] + 0.5}]
                lappend vb2_straps $x
            }
        }
    }
}

# wire the cascode row: sources from the straps below, drains up to outn, gates to vcas
set vcas_straps {}
foreach {name instance} $cascode {
    if {$name eq "Mb2c"} {
        set run [wire_run $instance $mbc_strips $mbc_gates {ib2} {bottom w top e}]
        foreach {side end} {bottom w top e} {
            set x [dict get $run $end]
            path m3 0.4 [list $x [dict get $run $side] $x [expr {[lindex $vcas_line 1] - 0.1}]]
            via3_at $x [expr {[lindex $vcas_line 1] - 0.4}]
            lappend vcas_straps $x
        }
        set ib2_places [run_straps [lindex [bars_of $run ib2] 0] [expr {$ib2_y + 0.35}] 1]
        # take the dummies' vss strips down to the plate
        foreach bar [bars_of $run vss] {
            foreach x [run_straps $bar 2.5 1 0.4] {via3_at $x 2.75}
        }
        continue
    }
    set unit [wire_unit $instance 0]
    set strap [dict get $unit strap]
    lassign [dict get $unit lower] x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 $y2
    path m3 0.4 [list $strap [dict get $unit top] $strap [expr {[lindex $vcas_line 1] - 0.1}]]
    via3_at $strap [expr {[lindex $vcas_line 1] - 0.4}]
    lappend vcas_straps $strap
    foreach x [straps $unit upper [expr {$out_bottom + 0.8}] 5] {
        via3_at $x [expr {$out_bottom + 0.4}]
    }
}

# land the d2 and db2 straps on the cascode sources, and join the M2 units on metal4
set d2_y 4.4
set d2_all {}
foreach {name places} $d2_places {
    foreach x $places {
        rect via2 [expr {$x - 0.19}] [expr {$ycas - 1.8}] [expr {$x + 0.19}] [expr {$ycas - 0.35}]
        if {$name ne "db2"} {
            via3_at $x $d2_y
            lappend d2_all $x
        }
    }
}
rect m4 [expr {[lindex $d2_all 0] - 0.3}] [expr {$d2_y - 0.4}] [expr {[lindex $d2_all end] + 0.3}] [expr {$d2_y + 0.4}]

# place the MIM columns either side of the axis
set column_y 20.0
set cc2 [place kobnc_cc2 17.5 $column_y h]
set cg1 [place kobnc_cg1 -17.5 $column_y]

# run rf_in on metal5 down the axis, onto the Cc2 bottom plates
set rf_top 66.0
lassign [bbox [plate_strips $cc2]] sx1 sy1 sx2 sy2
set rf_bottom [expr {[lindex $vss_bus 1] + 2.0}]
rect m4 -0.8 $sy1 [expr {$sx2 + 0.08}] $sy2
rect via4 -0.6 [expr {max($sy1, $rf_bottom) + 0.2}] 0.6 [expr {$sy2 - 0.2}]
rect m5 -1.5 $rf_bottom 1.5 $rf_top

# run the vss bus on metal5 below the balun
rect m5 -100.0 [lindex $vss_bus 0] 150.0 [lindex $vss_bus 1]

# take the Cg1 bottom plates down to the vss bus
lassign [bbox [plate_strips $cg1]] gx1 gy1 gx2 gy2
rect m4 [expr {$gx1 - 0.08}] [lindex $vss_bus 0] [expr {$gx2 + 0.08}] $gy1
stack 4 5 [expr {$gx2 + 0.08 - 1.6}] [expr {[lindex $vss_bus 0] + 0.2}] [expr {$gx2 + 0.08}] [expr {[lindex $vss_bus 1] - 0.2}]

# draw the g2 line from the Cc2 top plates to the M2 gates
lassign [bbox [shapes_of $cc2 mimcapcontact]] px1 py1 px2 py2
rect m4 [expr {$px2 - 1.0}] {*}[lrange $g_line 0 0] [expr {[lindex $g2_straps end] + 0.3}] [lindex $g_line 1]

# draw the vb2 line from the mirror gates east to Rb2
set rb2_x [expr {$row_end + 7.0}]
rect m4 [expr {[lindex $vb2_straps 0] - 0.3}] [lindex $vb2_line 0] [expr {$rb2_x - 1.0}] [lindex $vb2_line 1]

# place XMtrack's two units under the row centre, fingers the same way as M2's, their tops under the vb2 line
set probe [list kobnc_m2 0 0 0]
set left [expr {min([lindex [ring $probe] 0], [lindex [centre [lindex [strips $probe] 0]] 0] - 0.92)}]
set right [expr {max([lindex [ring $probe] 2], [lindex [centre [lindex [strips $probe] end]] 0] + 0.92)}]
set track_pitch [expr {$right - $left + 1.0}]
set x_track [expr {($xcs + $row_end) / 2.0}]
set y_track [grid [expr {[lindex $vb2_line 0] - 0.5 - [lindex [ring $probe] 3]}]]
set track_straps {}
foreach offset {-0.5 0.5} {
    set track [place kobnc_m2 [grid [expr {$x_track + $offset * $track_pitch}]] $y_track]
    set unit [wire_unit $track 1]
    set strap [dict get $unit strap]

    # join the drains to the gate strap on metal3
    lassign [island $unit upper] x1 y1 x2 y2
    rect m3 [expr {$strap - 0.2}] $y1 $x1 $y2
    set ibt_top [grid [expr {($y1 + $y2) / 2.0}]]
    via3_at $strap $ibt_top
    lappend track_straps $strap

    # take the sources up to the metal5 sheet
    lassign [island $unit lower 1] x1 y1 x2 y2
    rect via4 [expr {$x1 + 0.15}] $y1 [expr {$x2 - 0.15}] $y2
    rect m5 $x1 $y1 $x2 $y2
}

# take ibt west on metal4, then down beside outn on metal3 to below the vss bus
path m4 0.4 [list [lindex $track_straps end] $ibt_top $ibt_x $ibt_top]
via3_at $ibt_x $ibt_top
path m3 0.4 [list $ibt_x $ibt_top $ibt_x $ibt_y]
via3_at $ibt_x $ibt_y

# place Rg2 under XMtrack, g2 at its west end and vb2 at its east end
set rg2_y [grid [expr {[lindex [ring $track] 1] - 2.0}]]
set rg2 [place kobnc_rg2 [expr {$xcs + 38.0}] $rg2_y 90]
set pads [lsort -command by_x [shapes_of $rg2 viali]]
lassign [centre [lindex $pads 0]] x y
via 1 3 $x $y
path m3 0.4 [list $x $y $x [expr {[lindex $g_line 0] + 0.7}]]
via3_at $x [expr {[lindex $g_line 0] + 0.5}]
lassign [centre [lindex $pads end]] x y
via 1 3 $x $y
path m3 0.4 [list $x $y $x [expr {[lindex $vb2_line 0] + 0.7}]]
via3_at $x [expr {[lindex $vb2_line 0] + 0.5}]

# place Rb2 between ib2 and vb2 at the east end of the row
set rb2 [place kobnc_rb2 $rb2_x -10.0 90]
set pads [lsort -command by_x [shapes_of $rb2 viali]]
lassign [centre [lindex $pads 0]] x y
via 1 3 $x $y
path m3 0.4 [list $x $y $x [expr {[lindex $vb2_line 0] + 0.7}]]
via3_at $x [expr {[lindex $vb2_line 0] + 0.5}]
lassign [centre [lindex $pads end]] ib2_x y
via 1 3 $ib2_x $y

# take ib2 from the mirror cascodes on metal2 east, then metal3 down to Rb2
set ib2_x [grid $ib2_x]
path m2 0.3 [list [lindex $ib2_places 0] $ib2_y $ib2_x $ib2_y]
foreach x $ib2_places {
    rect via2 [expr {$x - 0.19}] [expr {$ib2_y - 0.14}] [expr {$x + 0.19}] [expr {$ib2_y + 0.14}]
}
via 2 3 $ib2_x $ib2_y
path m3 0.4 [list $ib2_x $ib2_y $ib2_x $y]

# draw the vcas line east to Ccas
set ccas [place kobnc_ccas [expr {$row_end + 24.4}] -8.0]
lassign [bbox [shapes_of $ccas mimcapcontact]] cx1 cy1 cx2 cy2
set vcas_x [expr {$row_end + 10.0}]
rect m4 [expr {[lindex $vcas_straps 0] - 0.3}] [lindex $vcas_line 0] [expr {$vcas_x + 0.3}] [lindex $vcas_line 1]
via3_at $vcas_x [expr {[lindex $vcas_line 0] + 0.4}]
path m3 0.4 [list $vcas_x [expr {[lindex $vcas_line 0] + 0.4}] $vcas_x -8.0]
via3_at $vcas_x -8.0
path m4 0.8 [list $vcas_x -8.0 [expr {$cx1 + 1.0}] -8.0]

# place R2 above the cascode row on the outn sheet, with the pk2 sheet on its far ends
set probe [list kobnc_r2 0 0 0]
set r2_y [grid [expr {$out_bottom + 0.2 - [lindex [bbox [shapes_of $probe viali]] 1]}]]
set r2_x [grid [expr {($xcs + $row_end) / 2.0}]]
set r2 [place kobnc_r2 $r2_x $r2_y]
set bottoms {}
set tops {}
foreach pad [shapes_of $r2 viali] {
    if {[lindex [centre $pad] 1] < $r2_y} {lappend bottoms $pad} else {lappend tops $pad}
}
foreach pad [concat $bottoms $tops] {
    stack 1 4 {*}$pad
}
lassign [bbox $bottoms] -> -> -> outn_top
lassign [bbox $tops] pk2_x1 pk2_y1 pk2_x2 pk2_y2
# R2's leads, by hand as for the plate: each end pad has 102 via1, 65 via2
# and 52 via3 cuts, 0.027 ohm for the six pads of one end in parallel. The
# outn sheet adds under 0.005 ohm, and the 37 um by 8 um pk2 sheet, fed along
# its length and tapped at its centre, 0.047 * 37 / (12 * 8) = 0.018 ohm.
# Both leads come to about 0.075 ohm, 0.16% of R2.
rect m4 $pk2_x1 $pk2_y1 $pk2_x2 [expr {$pk2_y2 + 6.0}]

# place the outn padding east of R2, above the outn sheet
set probe [list kobnc_mpad 0 0 0]
lassign [ring $probe] -> ring_bottom
set mpad [place kobnc_mpad [grid [expr {$row_end + 8.0}]] [grid [expr {$outn_top + 1.0 - $ring_bottom}]]]
set unit [wire_unit $mpad 0]
set strap [dict get $unit strap]

# take the padding gates down to the outn sheet, which runs on under them
path m3 0.4 [list $strap [dict get $unit bottom] $strap [expr {$out_bottom + 0.2}]]
via3_at $strap [expr {$out_bottom + 0.4}]
rect m4 34.5 $out_bottom [expr {max($strap + 0.3, $row_end)}] $outn_top

# take the padding strips and the Ccas bottom plate down to the vss bus
lassign [bbox [plate_strips $ccas]] ex1 ey1 ex2 ey2
set pad_top 0.0
foreach half {upper lower} {
    lassign [island $unit $half 1] x1 y1 x2 y2
    rect m4 $x2 $y1 $ex1 $y2
    set pad_top [expr {max($pad_top, $y2)}]
}
rect m4 [expr {$ex1 - 0.08}] [lindex $vss_bus 0] [expr {$ex2 + 0.08}] $pad_top
stack 4 5 [expr {$ex1 - 0.08}] [expr {[lindex $vss_bus 0] + 0.2}] [expr {$ex1 - 0.08 + 1.6}] [expr {[lindex $vss_bus 1] - 0.2}]

# join the plate to the vss bus by a metal5 sheet the width of the row
rect m5 [lindex $plate 0] [lindex $vss_bus 0] [lindex $plate 2] [lindex $plate 3]

# place the CG side: M1 and its replica in one run, the cascodes in the run above
# The replica's gates break M1's gate rows, so M1's gates leave by both straps.
set xm1 -48.0
set ycg 8.25
set m1 [place kobnc_m1 $xm1 $ycs]
set run [wire_run $m1 $m1_strips $m1_gates {d1 r1} {bottom w top w} {b1}]
set m1c [place kobnc_m1c $xm1 $ycg]
set crun [wire_run $m1c $m1c_strips $m1c_gates {outp b1} {bottom w top w}]

# join the M1 and replica sources to rf_in on metal5
lassign [run_island [lindex [bars_of $run rf_in] 0] 1] x1 y1 x2 y2
rect via4 [expr {$x1 + 0.15}] $y1 [expr {$x2 - 0.15}] $y2
rect m5 $x1 [expr {$y1 - 0.2}] 1.5 [expr {$y1 - 0.2 + 1.6}]

# join the M1 drains to the cascode sources, four metal3 straps a side, and
# the two sides by a metal2 bar between the runs, under the replica's links
# The 2.2 mA of M1 and its cascode passes these links, whose resistance the
# extraction leaves out. By hand, with via1 at 4.5 ohm, via2 and via3 at 3.41
# ohm and metal3 at 0.047 ohm/sq: d1 takes 24 via1 and 24 via2 at M1, eight
# straps of 16 squares and 40 via2 and 60 via1 at the cascode, 0.58 ohm in
# all, about 1% of the cascode's 1/gm. The drains reach the outp sheet through
# 48 via1, 40 via2, eight straps of 11 squares and one via3 a strap, 0.67
# ohm, 0.35% of R1.
set d1_y 3.35
set offsets {1.25 2.05 2.85 3.65}
foreach lower [bars_of $run d1] upper [bars_of $crun d1] side {-1 1} {
    lassign [lindex $upper 2] -> uy1 -> uy2
    foreach offset $offsets {
        set x [expr {$xm1 + $side * $offset}]
        straps_over [lindex $lower 2] upper $x $x $uy2 1 0.5
        rect via2 [expr {$x - 0.19}] [expr {$uy1 + 0.05}] [expr {$x + 0.19}] [expr {$uy2 - 0.05}]
        rect via2 [expr {$x - 0.19}] [expr {$d1_y - 0.19}] [expr {$x + 0.19}] [expr {$d1_y + 0.19}]
    }
}
set reach_d1 [expr {[lindex $offsets end] + 0.25}]
rect m2 [expr {$xm1 - $reach_d1}] [expr {$d1_y - 0.25}] [expr {$xm1 + $reach_d1}] [expr {$d1_y + 0.25}]
tag d1 m3 [expr {$xm1 + 1.25}] [expr {($ycs + $ycg) / 2.0}]

# join the replica's drain to its cascode's sources, the M1 bar widened west
lassign [lindex [bars_of $run r1] 0 2] x1 y1 x2 y2
rect m2 [expr {$xm1 - 0.61}] $y1 $x2 $y2
lassign [lindex [bars_of $crun r1] 0 2] -> uy1 -> uy2
set x [expr {$xm1 - 0.35}]
straps_over [list [expr {$xm1 - 0.61}] $y1 $x2 $y2] upper $x $x $uy2 1 0.4
rect via2 [expr {$x - 0.14}] [expr {$uy1 + 0.05}] [expr {$x + 0.14}] [expr {$uy2 - 0.05}]
tag r1 m3 $x [expr {($ycs + $ycg) / 2.0}]

# join the M1 gates to the g1 line at both straps
foreach end {w e} {
    set x [dict get $run $end]
    path m3 0.4 [list $x [dict get $run bottom] $x [expr {[lindex $g_line 0] + 0.1}]]
    via3_at $x [expr {[lindex $g_line 0] + 0.5}]
}

# place R1 on the outp sheet, with the pk1 sheet on its far ends
set probe [list kobnc_r1 0 0 0]
set r1_y [grid [expr {$out_bottom + 0.2 - [lindex [bbox [shapes_of $probe viali]] 1]}]]
set r1 [place kobnc_r1 $xm1 $r1_y]
set bottoms {}
set tops {}
foreach pad [shapes_of $r1 viali] {
    if {[lindex [centre $pad] 1] < $r1_y} {lappend bottoms $pad} else {lappend tops $pad}
}
foreach pad [concat $bottoms $tops] {
    stack 1 4 {*}$pad
}
lassign [bbox $bottoms] -> -> -> outp_top
lassign [bbox $tops] pk1_x1 pk1_y1 pk1_x2 pk1_y2
rect m4 $pk1_x1 $pk1_y1 $pk1_x2 [expr {$pk1_y2 + 6.0}]
set outp_x -35.0
rect m4 [expr {min($pk1_x1, [dict get $crun first])}] $out_bottom [expr {$outp_x + 0.3}] $outp_top

# take the cascode drains up to the outp sheet
foreach bar [bars_of $crun outp] {
    foreach x [run_straps $bar [expr {$out_bottom + 0.8}] 4] {
        via3_at $x [expr {$out_bottom + 0.4}]
    }
}

# take the dummies' vss strips down to a metal4 line, and that to the vss bus
# The cascode run's dummies come down on metal3 outside M1's straps.
set dummy_y -7.0
set reach 7.4
foreach bar [bars_of $run vss] {
    foreach x [run_straps $bar [expr {$dummy_y - 0.2}] 1 0.4] {via3_at $x $dummy_y}
}
set y 3.7
foreach bar [bars_of $crun vss] side {-1 1} {
    set x [lindex [run_straps $bar [expr {$y - 0.2}] 1 0.4] 0]
    set xo [expr {$xm1 + $side * $reach}]
    path m3 0.4 [list $x $y $xo $y $xo [expr {$dummy_y - 0.2}]]
    via3_at $xo $dummy_y
}
set x [expr {$xm1 + $reach}]
path m4 0.8 [list [expr {$xm1 - $reach}] $dummy_y $x $dummy_y $x [lindex $vss_bus 0]]
stack 4 5 [expr {$x - 0.8}] [expr {[lindex $vss_bus 0] + 0.1}] [expr {$x + 0.8}] [expr {[lindex $vss_bus 1] - 0.1}]

# place Rg1 on the g1 line west of M1, with the g1 line run on to its east end
set probe [list kobnc_rg1 0 0 90]
set east [lindex [centre [lindex [lsort -command by_x [shapes_of $probe viali]] end]] 0]
set rg1 [place kobnc_rg1 [grid [expr {$xm1 - 8.6 - $east}]] [expr {([lindex $g_line 0] + [lindex $g_line 1]) / 2.0}] 90]
set pads [lsort -command by_x [shapes_of $rg1 viali]]
lassign [centre [lindex $pads 0]] xa ya
lassign [centre [lindex $pads end]] xb yb
via 1 4 $xa $ya
via 1 4 $xb $yb
lassign [bbox [shapes_of $cg1 mimcapcontact]] px1 py1 px2 py2
rect m4 [expr {$xb - 0.3}] [lindex $g_line 0] [expr {$px1 + 1.0}] [lindex $g_line 1]
tag g1 m4 [expr {$xm1 - 7.0}] [expr {([lindex $g_line 0] + [lindex $g_line 1]) / 2.0}]

# draw b1: the replica's upper gate to its cascode's drain on metal4, on
# west across the gap between the runs, and down to the line that joins the
# replica's lower gate, Rsc and Rg1
foreach tap [dict get $run taps] {
    lassign $tap net side x yc y1 y2
    if {$side eq "top"} {
        set xv [expr {$xm1 + 0.4}]
        set yv $yc
        rect m2 [expr {$x - 0.25}] $y1 [expr {$xv + 0.21}] $y2
    } else {
        set xv $x
        set yv [expr {$yc - 0.55}]
        rect m2 [expr {$x - 0.25}] [expr {$yv - 0.21}] [expr {$x + 0.25}] $y2
        set b1_y $yv
    }
    rect m2 [expr {$xv - 0.21}] [expr {$yv - 0.21}] [expr {$xv + 0.21}] [expr {$yv + 0.21}]
    rect via2 [expr {$xv - 0.14}] [expr {$yv - 0.14}] [expr {$xv + 0.14}] [expr {$yv + 0.14}]
    rect m3 [expr {$xv - 0.25}] [expr {$yv - 0.25}] [expr {$xv + 0.25}] [expr {$yv + 0.25}]
    via3_at $xv $yv
    dict set b1_taps $side [list $xv $yv]
}
lassign [dict get $b1_taps top] xt yt
lassign [dict get $b1_taps bottom] xd
lassign [lindex [bars_of $crun b1] 0 2] x1 y1 x2 y2
rect m2 $x1 $y1 [expr {$xm1 + 0.61}] $y2
set yb1 [expr {($y1 + $y2) / 2.0}]
rect via2 [expr {$xt - 0.14}] [expr {$y1 + 0.05}] [expr {$xt + 0.14}] [expr {$y2 - 0.05}]
rect m3 [expr {$xt - 0.2}] $y1 [expr {$xt + 0.2}] $y2
via3_at $xt $yb1
set xw [expr {$xm1 - 8.2}]
set b1_across 3.2
path m4 0.4 [list $xt $yt $xt $yb1]
path m4 0.4 [list $xt $b1_across $xw $b1_across $xw $b1_y]
path m4 0.4 [list $xd $b1_y $xa $b1_y $xa $ya]
tag b1 m4 $xw 0.0

# place Rsc between the b1 line and the ib1 line
set ib1_y $ycg
set probe [list kobnc_rsc 0 0 0]
lassign [bbox [shapes_of $probe viali]] -> low -> high
set rsc [place kobnc_rsc [expr {$xm1 - 12.0}] [grid [expr {($b1_y + $ib1_y - $low - $high) / 2.0}]]]
set pads [lsort -command by_y [shapes_of $rsc viali]]
lassign [centre [bbox [lrange $pads 0 [expr {[llength $pads] / 2 - 1}]]]] x y
via 1 3 $x $y
path m3 0.4 [list $x $y $x $b1_y]
via3_at $x $b1_y
lassign [centre [bbox [lrange $pads [expr {[llength $pads] / 2}] end]]] x y
via 1 3 $x $y
path m3 0.4 [list $x $y $x $ib1_y]
via3_at $x $ib1_y
set ib1_pin [list [expr {$x - 2.0}] $ib1_y]

# place the Cib1 column at the west edge, its bottom plates on the west side
set probe [list kobnc_cib1 0 0 h]
lassign [bbox [shapes_of $probe metal3]] qx1 qy1 qx2 qy2
set cib1 [place kobnc_cib1 [grid [expr {-99.5 - $qx1}]] [grid [expr {$ib1_y - 8.0 - $qy1}]] h]

# draw the ib1 line from the cascode gates west past Rsc to the Cib1 top plates
set x [dict get $crun w]
via3_at $x $ib1_y
lassign [bbox [shapes_of $cib1 mimcapcontact]] qx1 qy1 qx2 qy2
path m4 0.4 [list $x $ib1_y [expr {$qx2 - 1.0}] $ib1_y]

# take the Cib1 bottom plates down to the vss bus
lassign [bbox [plate_strips $cib1]] gx1 gy1 gx2 gy2
rect m4 [expr {$gx1 - 0.08}] [lindex $vss_bus 0] [expr {$gx2 + 0.08}] $gy1
stack 4 5 [expr {$gx1 - 0.08}] [expr {[lindex $vss_bus 0] + 0.2}] [expr {$gx1 - 0.08 + 1.6}] [expr {[lindex $vss_bus 1] - 0.2}]

# DAC
# The DAC is drawn in its own region south-west of the vss bus: Ra across
# the top, the Rb chain under it, the 16-unit string below them, then the
# switch tree one level per row (a row of nf = 2 pairs that share their
# output), the pd_on/pd_off pair last, and the five inverters in a column at
# the west end of the rows. Ra, Rb and the string share their west edge, and
# t0 runs up beside it. It returns the places where the core joins it.
proc dac {xs ys} {
    global size vss_bus

    # draw the cells
    foreach {cell name} {kobnc_string Ru kobnc_rb Rb kobnc_ra Ra} {
        set entry $size($name)
        device $cell [resistor_generator [dict get $entry w]] \
            [list w [dict get $entry w] l [dict get $entry l] nx [dict get $entry count]]
    }
    device kobnc_switch sky130_fd_pr__nfet_01v8 [list w [dict get $size(Msw) w] l [dict get $size(Msw) l] nf 2]
    device kobnc_inv_p sky130_fd_pr__pfet_01v8 [concat [mos_parameters $size(Minv_p)] viagl 100]
    device kobnc_inv_n sky130_fd_pr__nfet_01v8 [concat [mos_parameters $size(Minv_n)] viagl 100]

    # place the string, Ru0 at the west end, with odd taps on top and even taps below
    set string [place kobnc_string $xs $ys]
    lassign [chain $string] bottom top
    set count [llength $bottom]
    set yb [lindex [centre [lindex $bottom 0]] 1]
    set yt [lindex [centre [lindex $top 0]] 1]
    set ring [ring $string]

    # lay out the switch rows
    set pitch 7.0
    set y0 [expr {[lindex $ring 1] - 4.4}]
    set centres {}
    for {set j 0} {$j < $count / 2} {incr j} {
        set xa [lindex [centre [lindex $bottom [expr {2 * $j}]]] 0]
        set xb [lindex [centre [lindex $bottom [expr {2 * $j + 1}]]] 0]
        lappend centres [grid [expr {($xa + $xb) / 2.0}]]
    }
    set levels [list $centres]
    while {[llength $centres] > 1} {
        set next {}
        foreach {a b} $centres {lappend next [grid [expr {($a + $b) / 2.0}]]}
        lappend levels $next
        set centres $next
    }
    set xi [grid [expr {[lindex $ring 0] - 6.0}]]
    set east [expr {[lindex $ring 2] + 1.0}]
    set rows [llength $levels]

    # Place each row's pairs with their gate buses and metal2 stubs from the
    # three strips, the two outer ones up and the shared one down.
    set row 0
    set ends {}
    foreach centres [concat $levels [list [list [expr {[lindex $levels end 0] + 0.48}]]]] {
        set y [expr {$y0 - $pitch * $row}]
        set stubs {}
        foreach c $centres {
            place kobnc_switch $c $y
            foreach dx {-0.48 0 0.48} {
                set x [expr {$c + $dx}]
                via1_on_strip $x $y
            }
            set up {-0.48 0.48}
            if {$row == $rows} {set up {-0.48}}
            foreach dx $up {
                set x [expr {$c + $dx}]
                path m2 0.32 [list $x $y $x [expr {$y + 2.0}]]
                via 2 3 $x [expr {$y + 2.0}]
            }
            if {$row < $rows} {
                path m2 0.32 [list $c $y $c [expr {$y - 2.0}]]
                via 2 3 $c [expr {$y - 2.0}]
            }
            lappend stubs $c
        }
        rect m1 $xi [expr {$y + 0.66}] [expr {[lindex $centres end] + 1.0}] [expr {$y + 0.92}]
        rect m1 [expr {$xi + 0.6}] [expr {$y - 0.92}] [expr {[lindex $centres end] + 1.0}] [expr {$y - 0.66}]
        lappend ends $y
        incr row
    }

    # join the string taps to the first row
    set j 0
    foreach c [lindex $levels 0] {
        set x [expr {$c - 0.48}]
        path m3 0.4 [list $x [expr {$y0 + 2.0}] $x $yb]
        via 1 3 $x $yb
        set x [expr {$c + 0.48}]
        path m3 0.4 [list $x [expr {$y0 + 2.0}] $x $yt]
        via 1 3 $x $yt
        incr j
    }

    # take each shared output down to the two outer strips of the row below
    for {set row 0} {$row + 1 < $rows} {incr row} {
        set y [expr {$y0 - $pitch * $row}]
        set jog [expr {$y - 3.5}]
        foreach {a b} [lindex $levels $row] c [lindex $levels [expr {$row + 1}]] {
            foreach from [list $a $b] to [list [expr {$c - 0.48}] [expr {$c + 0.48}]] {
                path m3 0.4 [list $from [expr {$y - 2.0}] $from $jog]
                via3_at $from $jog
                path m4 0.4 [list $from $jog $to $jog]
                via3_at $to $jog
                path m3 0.4 [list $to $jog $to [expr {$y - $pitch + 2.0}]]
            }
        }
    }
    set y [expr {$y0 - $pitch * ($rows - 1)}]
    set c [lindex $levels end 0]
    path m3 0.4 [list $c [expr {$y - 2.0}] $c [expr {$y - $pitch + 2.0}]]

    # wire the pd_on/pd_off pair: tap, vpd, vss
    set y4 [expr {$y0 - $pitch * $rows}]
    set c4 [expr {$c + 0.48}]
    set vpd_y [expr {$y4 - 3.0}]
    set vss_y [expr {$y4 - 4.5}]
    path m2 0.32 [list $c4 $y4 $c4 [expr {$y4 - 2.5}]]
    via 2 3 $c4 [expr {$y4 - 2.5}]
    path m3 0.4 [list $c4 [expr {$y4 - 2.5}] $c4 $vpd_y]
    via3_at $c4 $vpd_y
    set xr [expr {$c4 + 0.48}]
    set xv [expr {$c4 + 1.5}]
    path m2 0.32 [list $xr $y4 $xr [expr {$y4 - 1.2}] $xv [expr {$y4 - 1.2}] $xv [expr {$y4 - 2.6}]]
    via 2 3 $xv [expr {$y4 - 2.6}]
    path m3 0.4 [list $xv [expr {$y4 - 2.6}] $xv $vss_y]
    via3_at $xv $vss_y

    # place the inverters, one at the west end of each row
    set xvdd [expr {$xi - 2.0}]
    set xvss [expr {$xi - 3.0}]
    set names {code0 code1 code2 code3 pd_off}
    set pins {}
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$y0 - $pitch * $row}]
        set p [place kobnc_inv_p $xi [expr {$y + 1.7}]]
        set n [place kobnc_inv_n $xi [expr {$y - 1.55}]]
        set ps [strips $p]
        set ns [strips $n]
        # gate: bottom pad of the pfet, top pad of the nfet, and the row's upper bus
        set pad [lindex [lsort -command by_y [shapes_of $n polycont]] end]
        rect m1 [expr {$xi - 0.145}] [expr {[lindex $pad 1] - 0.03}] [expr {$xi + 0.145}] [expr {$y + 0.92}]
        # The pfet's upper and the nfet's lower gate contacts are unused: give
        # their metal1 the minimum area.
        set unused [lindex [lsort -command by_y [shapes_of $p polycont]] end]
        rect m1 [expr {$xi - 0.145}] [expr {[lindex $unused 1] - 0.03}] [expr {$xi + 0.145}] [expr {[lindex $unused 1] + 0.3}]
        set unused [lindex [lsort -command by_y [shapes_of $n polycont]] 0]
        rect m1 [expr {$xi - 0.145}] [expr {[lindex $unused 3] - 0.3}] [expr {$xi + 0.145}] [expr {[lindex $unused 3] + 0.03}]

        # output: east strips joined on metal2, then onto the row's lower bus
        set xo [lindex [centre [lindex $ps 1]] 0]
        set yp [expr {$y + 1.7}]
        set yn [expr {$y - 1.55}]
        foreach yy [list $yp $yn] {
            via1_on_strip $xo $yy e
        }
        rect m2 [expr {$xo - 0.13}] [expr {$yn - 0.16}] [expr {$xo + 0.16}] [expr {$yp + 0.16}]
        rect m2 [expr {$xo - 0.16}] [expr {$y - 0.95}] [expr {$xi + 1.0}] [expr {$y - 0.63}]
        rect via1 [expr {$xi + 0.67}] [expr {$y - 0.92}] [expr {$xi + 0.93}] [expr {$y - 0.66}]
        # sources and rings west to the supply lines
        set xw [lindex [centre [lindex $ps 0]] 0]
        foreach yy [list $yp $yn] device [list $p $n] line [list $xvdd $xvss] {
            via1_on_strip $xw $yy w
            set column [lindex [lsort -command by_x [concat [shapes_of $device psubdiffcont] [shapes_of $device nsubdiffcont]]] 0]
            set xg [lindex [centre $column] 0]
            via1_on_strip $xg $yy
            rect m2 $line [expr {$yy - 0.16}] [expr {$xw + 0.13}] [expr {$yy + 0.16}]
            via 2 4 $line $yy
        }
        # input pin on metal3 at the west edge
        set name [lindex $names $row]
        via 1 3 [expr {$xi + 1.2}] [expr {$y + 0.79}]
        path m3 0.4 [list [expr {$xi + 1.2}] [expr {$y + 0.79}] [expr {$xi - 5.0}] [expr {$y + 0.79}]]
        lappend pins $name [list m3 [expr {$xi - 4.8}] [expr {$y + 0.79}]]
    }
    set ytop [expr {$y0 + 1.7}]
    set ybottom [expr {$y4 + 1.7}]
    path m4 0.4 [list $xvdd $ybottom $xvdd [expr {[lindex $vss_bus 0] - 4.0}]]
    lappend pins vdd [list m4 $xvdd [expr {[lindex $vss_bus 0] - 4.2}]]
    path m4 0.4 [list $xvss $vss_y $xvss [lindex $vss_bus 0]]
    stack 4 5 [expr {$xvss - 0.8}] [expr {[lindex $vss_bus 0] + 0.1}] [expr {$xvss + 0.8}] [expr {[lindex $vss_bus 1] - 0.1}]
    path m4 0.4 [list $xvss $vss_y $xv $vss_y]

    # place Rb above the string and Ra above Rb, all flush with the string's west edge
    lassign [ring [list kobnc_rb 0 0 0]] x1 y1
    set rb [place kobnc_rb [grid [expr {[lindex $ring 0] - $x1}]] [grid [expr {[lindex $ring 3] + 2.0 - $y1}]]]
    lassign [ring [list kobnc_ra 0 0 90]] x1 y1
    set ra [place kobnc_ra [grid [expr {[lindex $ring 0] - $x1}]] [grid [expr {[lindex [ring $rb] 3] + 2.0 - $y1}]] 90]
    lassign [chain $rb] rb_bottom rb_top

    # join each end of Ra's strips on metal1, with a via stack at its middle
    set pads [lsort -command by_x [shapes_of $ra viali]]
    set ends {}
    set strips [dict get $size(Ra) count]
    foreach group [list [lrange $pads 0 [expr {$strips - 1}]] [lrange $pads $strips end]] {
        set r [bbox $group]
        rect m1 {*}$r
        lassign [centre $r] x y
        via 1 4 $x $y
        lappend ends [list $x $y]
    }
    lassign $ends ra_t0 ra_ibt

    # run t0 from the string up the west edge to Rb0 and Ra
    set x_t0 [expr {[lindex $ring 0] - 1.0}]
    lassign [centre [lindex $rb_bottom 0]] x y
    via 1 3 $x $y
    path m3 0.4 [list $x $y $x_t0 $y]
    lassign $ra_t0 x y
    path m3 0.4 [list [expr {[lindex [lindex $levels 0] 0] - 0.48}] $yb $x_t0 $yb $x_t0 $y $x $y]

    # take the far end of Rb to the vss bus: metal4 up, metal5 at the bus
    # An odd count of Rb units ends at the top of the chain, an even count at the bottom.
    if {[dict get $size(Rb) count] % 2} {set far [lindex $rb_top end]} else {set far [lindex $rb_bottom end]}
    lassign [centre $far] x y
    via 1 4 $x $y
    path m4 0.4 [list $x $y $x [lindex $vss_bus 0]]
    stack 4 5 [expr {$x - 0.8}] [expr {[lindex $vss_bus 0] + 0.1}] [expr {$x + 0.8}] [expr {[lindex $vss_bus 1] - 0.1}]

    # bring ibd out at the east end of the string
    set x [expr {[lindex [centre [lindex $bottom end]] 0] + 0.35}]
    via 1 3 $x $yb
    path m3 0.4 [list $x $yb [expr {$east + 3.0}] $yb]
    lappend pins ibd [list m3 [expr {$east + 2.8}] $yb]

    return [dict create pins $pins ibt $ra_ibt vpd [list $c4 $vpd_y] vss_line $vss_y]
}

set dac_data [dac -60.0 -54.0]

# run ibt west under the vss bus to the east end of Ra
lassign [dict get $dac_data ibt] x y
path m4 0.4 [list $ibt_x $ibt_y $x $ibt_y $x $y]

# place Mpd between the DAC and Cpd
set ympd -34.5
set probe [list kobnc_mpd 0 0 0]
set left [expr {min([lindex [ring $probe] 0], [lindex [centre [lindex [strips $probe] 0]] 0] - 0.92)}]
set x_mpd [grid [expr {-11.0 - $left}]]
set mpd [place kobnc_mpd $x_mpd $ympd]
set unit [wire_unit $mpd 1]
set strap [dict get $unit strap]

# tie the Mpd sources to the vss bus: metal4 east, metal5 up
set tie_x [grid [expr {[lindex [ring $mpd] 2] + 2.5}]]
lassign [island $unit lower 1] x1 y1 x2 y2
rect m4 $x1 $y1 [expr {$tie_x + 0.8}] $y2
set yc [expr {($y1 + $y2) / 2.0}]
rect m4 [expr {$tie_x - 0.8}] [expr {$yc - 0.8}] [expr {$tie_x + 0.8}] [expr {$yc + 0.8}]
rect via4 [expr {$tie_x - 0.6}] [expr {$yc - 0.6}] [expr {$tie_x + 0.6}] [expr {$yc + 0.6}]
rect m5 [expr {$tie_x - 0.8}] [expr {$yc - 0.8}] [expr {$tie_x + 0.8}] [lindex $vss_bus 1]

# take the Mpd drain to outn: metal4 east, metal3 up the channel beside Cc2
set outn_x 35.0
set on_y [expr {$ympd + 3.8}]
set places [straps $unit upper [expr {$on_y + 0.2}] 4]
foreach x $places {via3_at $x $on_y}
rect m4 [expr {[lindex $places 0] - 0.3}] [expr {$on_y - 0.4}] [expr {$outn_x + 0.3}] [expr {$on_y + 0.4}]
via3_at $outn_x $on_y
path m3 0.4 [list $outn_x $on_y $outn_x [expr {$out_bottom + 0.4}]]
via3_at $outn_x [expr {$out_bottom + 0.4}]

# place Cpd: gpd on the top plate from Mpd and Rpd, outp on the bottom plate
set cpd [place kobnc_cpd 22.0 [expr {$ympd - 9.5}]]
lassign [bbox [shapes_of $cpd mimcapcontact]] qx1 qy1 qx2 qy2
set gpd_y [expr {$ympd - 4.0}]
path m3 0.4 [list $strap [dict get $unit bottom] $strap [expr {$gpd_y - 0.2}]]
via3_at $strap $gpd_y
rect m4 [expr {$strap - 0.3}] [expr {$gpd_y - 0.4}] [expr {$qx1 + 1.0}] [expr {$gpd_y + 0.4}]
lassign [bbox [plate_strips $cpd]] sx1 sy1 sx2 sy2
set outp_y [expr {[lindex $vss_bus 0] - 2.3}]
via3_at $outp_x [expr {$out_bottom + 0.4}]
path m3 0.4 [list $outp_x [expr {$out_bottom + 0.4}] $outp_x $outp_y]
via3_at $outp_x $outp_y
set xd [expr {($sx1 + $sx2) / 2.0}]
path m4 0.8 [list $outp_x $outp_y $xd $outp_y]
via3_at $xd $outp_y
set plate_top [lindex [bbox [shapes_of $cpd metal3]] 3]
path m3 0.4 [list $xd $outp_y $xd [expr {$plate_top - 0.3}]]

# place Rpd under the DAC, from vpd to the Cpd top plate
lassign [dict get $dac_data vpd] vpd_x vpd_y
set rpd [place kobnc_rpd -6.0 [expr {[dict get $dac_data vss_line] - 4.0}] 90]
set pads [lsort -command by_x [shapes_of $rpd viali]]
lassign [centre [lindex $pads 0]] xa ya
lassign [centre [lindex $pads end]] xb yb
via 1 3 $xa $ya
path m3 0.4 [list $xa $ya $xa $vpd_y]
via3_at $xa $vpd_y
rect m4 [expr {$vpd_x - 0.2}] [expr {$vpd_y - 0.2}] [expr {$xa + 0.2}] [expr {$vpd_y + 0.2}]
via 1 3 $xb $yb
set below [expr {$qy1 - 2.0}]
path m3 0.4 [list $xb $yb $xb $below]
via3_at $xb $below
rect m4 [expr {$xb - 0.4}] $below [expr {$xb + 0.4}] [expr {$qy1 + 1.0}]

# label the ports, in the order of the subcircuit
pin rf_in m5 0 [expr {$rf_top - 1.0}]
pin outp m4 [expr {$outp_x - 0.5}] [expr {$out_bottom + 1.0}]
pin outn m4 [expr {$outn_x + 0.5}] [expr {$out_bottom + 1.0}]
pin pk1 m4 $xm1 [expr {$pk1_y2 + 3.0}]
pin pk2 m4 $r2_x [expr {$pk2_y2 + 3.0}]
pin vss m5 [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}] [expr {([lindex $vss_bus 0] + [lindex $vss_bus 1]) / 2.0}] \
    [expr {([lindex $plate 2] - [lindex $plate 0]) / 2.0}] [expr {([lindex $vss_bus 1] - [lindex $vss_bus 0]) / 2.0}]
pin ib1 m4 {*}$ib1_pin
pin ib2 m3 $ib2_x 0
pin ibt m4 [expr {$ibt_x + 2.0}] $ibt_top
pin vcas m3 $vcas_x 0
pin vb2 m4 [expr {$rb2_x - 1.5}] [expr {([lindex $vb2_line 0] + [lindex $vb2_line 1]) / 2.0}]
pin vpd m4 [expr {$vpd_x + 2.0}] $vpd_y
foreach {name place} [dict get $dac_data pins] {
    pin $name {*}$place
}

# write the GDS
puts "writing [file join $out kobnc_core.gds]"
select top cell
gds write [file join $out kobnc_core.gds]
quit -noprompt
