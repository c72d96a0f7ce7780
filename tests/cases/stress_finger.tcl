# Diffusion stress of one finger against the kit's model card
set root [file normalize [file join [file dirname [info script]] .. ..]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk sky130A libs.tech combined sky130.lib.spice]

proc check {name condition detail} {
    if {$condition} {
        puts "check $name: pass"
    } else {
        puts "check $name: fail: $detail"
    }
}

proc value {output name} {
    foreach line [split $output \n] {
        if {[regexp "^[string map {[ \\[ ] \\] . \\.} $name] = (\\S+)\\s*\$" $line -> number]
            && [string is double -strict $number]} {
            return $number
        }
    }
    return ""
}

proc model_parameter {output name} {
    foreach line [split $output \n] {
        if {[regexp "^\\s*$name\\s+(\\S+)\\s*\$" $line -> number] && [string is double -strict $number]} {
            return $number
        }
    }
    return ""
}

# stop with a failing check when a tool or the kit is missing
if {[auto_execok ngspice] eq ""} {
    check tools 0 "ngspice is not on PATH"
    exit 1
}
if {![file exists $library]} {
    check kit 0 "no combined sky130A library at $library"
    exit 1
}

set dir [file join $root build tests stress_finger]
file delete -force $dir
file mkdir $dir

# three 4/0.15 um fingers at the CS mirror's bias
# The reference finger carries no sa or sb, so the model takes its saref and sbref.
# The isolated finger has its diffusion edge 0.29 um from the gate on both sides, as the
# generator draws a single finger; the run finger sits fifth of ten at a 0.48 um pitch.
set fingers {
    reference {}
    isolated {sa=0.29 sb=0.29}
    run {sa=2.23 sb=2.71}
}
set deck "stress of one finger\n.lib $library tt\nvg g 0 0.843\nvd d 0 0.30\n"
foreach {name geometry} $fingers {
    append deck "X$name d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 $geometry\n"
}
append deck ".control\nset num_threads=1\nop\n"
append deck "showmod m.xreference.msky130_fd_pr__nfet_01v8 : kvth0 wkvth0 wlodvth lkvth0 pkvth0 stk2 steta0 saref sbref wlod\n"
foreach {name geometry} $fingers {
    append deck "print @m.x$name.msky130_fd_pr__nfet_01v8\[vth\] @m.x$name.msky130_fd_pr__nfet_01v8\[id\]\n"
}
append deck ".endc\n.end\n"
set handle [open [file join $dir stress.sp] w]
puts -nonewline $handle $deck
close $handle
set handle [open [file join $dir .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset skywaterpdk"
close $handle

# run it
puts "running three fingers at tt"
set status [catch {exec sh -c "cd '$dir' && timeout 120 ngspice -b stress.sp" < /dev/null 2>@1} output]
check run [expr {!$status}] "ngspice failed: [string range $output 0 300]"

# read the model's length-of-diffusion terms
set card {}
foreach name {kvth0 wkvth0 wlodvth lkvth0 pkvth0 stk2 steta0 saref sbref wlod} {
    dict set card $name [model_parameter $output $name]
}
set complete 1
dict for {name number} $card {
    if {$number eq ""} {set complete 0}
}
check card $complete "the model card's stress terms were not all read: $card"
if {!$complete} {exit 1}

# predict each finger's threshold shift from the card
# BSIM4: dVth0 = kvth0 / Kstress * (1/(sa + L/2) + 1/(sb + L/2) - the same at saref, sbref),
# Kstress = 1 + wkvth0 / (W + wlod)^wlodvth for this length-independent card. The card must
# have no k2 or eta0 stress term, which would move the threshold further.
check card_terms [expr {[dict get $card stk2] == 0 && [dict get $card steta0] == 0 && [dict get $card lkvth0] == 0 && [dict get $card pkvth0] == 0}] \
    "the card has stress terms beyond kvth0 and wkvth0: $card"
set length 0.15e-6
set width 4e-6
set kstress [expr {1.0 + [dict get $card wkvth0] / pow($width + [dict get $card wlod], [dict get $card wlodvth])}]
proc inverse {sa sb length} {
    return [expr {1.0 / ($sa + $length / 2) + 1.0 / ($sb + $length / 2)}]
}
set reference [inverse [dict get $card saref] [dict get $card sbref] $length]
set predicted [dict create \
    isolated [expr {[dict get $card kvth0] / $kstress * ([inverse 0.29e-6 0.29e-6 $length] - $reference)}] \
    run [expr {[dict get $card kvth0] / $kstress * ([inverse 2.23e-6 2.71e-6 $length] - $reference)}]]

# compare with the simulated thresholds
set ratio {}
set vth0 [value $output "@m.xreference.msky130_fd_pr__nfet_01v8\[vth\]"]
set current0 [value $output "@m.xreference.msky130_fd_pr__nfet_01v8\[id\]"]
check reference [expr {$vth0 ne "" && $current0 ne "" && $current0 > 0}] "no reference threshold or current"
if {$vth0 eq "" || $current0 eq ""} {exit 1}
foreach name {isolated run} {
    set vth [value $output "@m.x$name.msky130_fd_pr__nfet_01v8\[vth\]"]
    set current [value $output "@m.x$name.msky130_fd_pr__nfet_01v8\[id\]"]
    if {$vth eq "" || $current eq ""} {
        check $name 0 "no threshold or current for the $name finger"
        continue
    }
    set shift [expr {$vth - $vth0}]
    set want [dict get $predicted $name]
    puts [format "%s finger: threshold %+.2f mV (card %+.2f mV), current %.3f of the reference" \
        $name [expr {$shift * 1e3}] [expr {$want * 1e3}] [expr {$current / $current0}]]
    check ${name}_threshold [expr {abs($shift - $want) < 0.5e-3}] \
        [format "shift %.2f mV against %.2f mV from the card" [expr {$shift * 1e3}] [expr {$want * 1e3}]]
    dict set ratio $name [expr {$current / $current0}]
}

# An isolated finger must lose current and a finger inside a run gain it, and the isolated
# finger's loss is what broke the first mirror (about two thirds of the reference).
if {[dict exists $ratio isolated] && [dict exists $ratio run]} {
    set isolated [dict get $ratio isolated]
    set run [dict get $ratio run]
    check isolated_current [expr {$isolated > 0.55 && $isolated < 0.75}] "isolated finger at $isolated of the reference"
    check run_current [expr {$run > 1.0 && $run < 1.2}] "run finger at $run of the reference"
}
