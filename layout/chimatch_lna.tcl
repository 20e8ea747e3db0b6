set root [pwd]
set status [catch {
    set sizefile [file join $root design sizes.tcl]
    if {![file readable $sizefile]} {error "cannot read $sizefile"}
    source $sizefile
    foreach script {lib.tcl active_inductor.tcl bias_cgm.tcl} {
        source [file join $root layout $script]
    }

    set out [file join $root build layout]
    file mkdir $out
    foreach stale [glob -nocomplain -directory $out *.mag] {file delete $stale}
    cd $out

    build_active_inductor
    build_bias_cgm

    lay::new_cell chimatch_lna
    foreach device {M1 M2 M12 M5 M6} {
        set def($device) [lay::mos_cell $sizes($device.model) $sizes($device.wf) \
                              $sizes($device.nf) $sizes($device.l)]
    }

    # M3 and M4 are drawn as two equal halves each
    foreach device {M3 M4} {
        if {$sizes($device.nf) % 2} {error "$device needs an even finger count to be split in halves"}
        set def($device) [lay::mos_cell $sizes($device.model) $sizes($device.wf) \
                              [expr {$sizes($device.nf) / 2}] $sizes($device.l)]
    }
    foreach device {R1 R3 R4 R7 R8 R12} {
        set def($device) [lay::res_cell $sizes($device.model) $sizes($device.l)]
    }
    foreach device {C1 C3 C4} {
        set def($device) [lay::cap_cell $sizes($device.w) $sizes($device.l) $sizes($device.mult)]
    }

    # supply decoupling: four equal MOS capacitors under one damping resistor
    set quarters 4
    if {$sizes(MDEC.nf) % $quarters} {error "MDEC needs a finger count divisible by $quarters"}
    set def(MDEC) [lay::mos_cell $sizes(MDEC.model) $sizes(MDEC.wf) \
                       [expr {$sizes(MDEC.nf) / $quarters}] $sizes(MDEC.l)]
    set def(RDAMP) [lay::res_cell $sizes(RDAMP.model) $sizes(RDAMP.l) $sizes(RDAMP.w)]
    lay::new_cell chimatch_lna

    proc part {device kind nets {def {}}} {
        if {$def eq {}} {set def $::def($device)}
        dict create kind $kind def $def name X$device nets $nets
    }

    set gap $lay::gap
    set terminals {}
    set footprints {}

    # input pair inside its own substrate ring
    set margin 100
    set x [expr {1200 + $margin + 34}]
    set pair [list [part M1 mos {g2 g1 vss vss}] [part M2 mos {d2 g2 in vss}]]
    set placed [lay::row $pair $x 0 up]
    lappend terminals {*}[dict get $placed terminals]
    lassign [lay::bounds [dict get $placed footprints]] px1 py1 px2 py2
    lassign [lay::tap_ring [expr {$px1 - $margin}] [expr {$py1 - $margin}] \
                 [expr {$px2 + $margin}] [expr {$py2 + $margin}]] rx1 ry1 rx2 ry2
    set xtap [expr {$rx2 - 17}]
    set ytap [expr {$ry2 - 17}]
    lay::mcon $xtap $ytap
    lay::via1 $xtap $ytap
    lappend terminals [list vss $xtap $ytap up]
    lappend footprints [list $rx1 $ry1 $rx2 $ry2]
    set x [expr {$rx2 + $gap}]

    set placed [lay::row [list [part M12 mos {in vbn s12 vss}] [part R12 res {s12 vss vss}]] $x 0 up]
    lappend terminals {*}[dict get $placed terminals]
    lappend footprints {*}[dict get $placed footprints]
    set x [dict get $placed end]

    # common centroid: M3 M4 M4 M3, both centred on one point
    set a [part M3 mos {d3 g3 vss vss}]
    set b [part M4 mos {d3 g4 vdd vdd}]
    foreach which {a b} {
        set planned [lay::plan [set $which] up]
        lassign [dict get $planned outline] ox1 oy1 ox2 oy2
        lassign [dict get $planned footprint] fx1 fy1 fx2 fy2
        set center($which) [expr {($ox1 + $ox2) / 2}]
        set middle($which) [expr {($oy1 + $oy2) / 2}]
        set left($which) [expr {$center($which) - $fx1}]
        set right($which) [expr {$fx2 - $center($which)}]
    }
    set db [expr {($left(b) + $right(b) + $gap + 1) / 2}]
    set da [expr {max($db + $left(b) + $right(a) + $gap, $db + $right(b) + $left(a) + $gap)}]
    set centroid [expr {$x + $da + $left(a)}]
    set index 0
    foreach {which offset} [list a -$da b -$db b $db a $da] {
        set p [set $which]
        dict set p name [dict get $p name][incr index]
        set wired [lay::put $p [expr {$centroid + $offset - $center($which)}] [expr {-$middle($which)}] up]
        lappend terminals {*}[dict get $wired terminals]
        lappend footprints [dict get $wired footprint]
    }
    set x [expr {$centroid + $da + $right(a) + $gap}]

    set rest [list \
        [part M5 mos {out d3 vss vss}] \
        [part M6 mos {vdd d2 out vss}] \
        [part R1 res {g2 vdd vss}] \
        [part R3 res {d2 vdd vss}] \
        [part R4 res {g3 d3 vss}] \
        [part R7 res {g1 vbn vss}] \
        [part R8 res {g4 vbp vss}] \
        [part AI cell {port d3 vdd vdd vss vss} active_inductor] \
        [part BIAS cell {vbn vbn vbp vbp vdd vdd vss vss} bias_cgm]]
    set placed [lay::row $rest $x 0 up]
    lappend terminals {*}[dict get $placed terminals]
    lappend footprints {*}[dict get $placed footprints]

    # channel between the device row and the capacitors
    set nets {in g1 g3 g4 d3 vbn vbp g2 d2 s12 dmp out vdd vss}
    set ybase [expr {[lindex [lay::bounds $footprints] 3] + $gap}]
    set plan [lay::channel_plan $nets $ybase]
    set upper [list [part C1 cap {in g1}] [part C3 cap {in g3}] [part C4 cap {in g4}] \
                   [part RDAMP res {dmp vdd vss}]]
    for {set index 1} {$index <= $quarters} {incr index} {
        set quarter [part MDEC mos {vss dmp vss vss}]
        dict set quarter name XMDEC$index
        lappend upper $quarter
    }
    set placed [lay::row $upper 1200 [expr {[dict get $plan top] + $gap}] down]
    lappend terminals {*}[dict get $placed terminals]

    # pins at the left edge
    set xvia 300
    set trunks [lay::route $terminals $nets $ybase \
                    [dict create in $xvia out 40 vdd 40 vss 40]]
    set yin [lindex [dict get $trunks in] 2]
    lay::rect m2 0 [expr {$yin - 28}] [expr {$xvia + 28}] [expr {$yin + 28}]

    # the only via between the in pin and its trunk, where the route branches
    lay::via2 $xvia $yin
    box values 0 [expr {$yin - 28}] 56 [expr {$yin + 28}]
    label in w m2
    port make
    port class input
    port use signal
    foreach {pin class use} {out output signal vdd inout power vss inout ground} {
        set y [lindex [dict get $trunks $pin] 2]
        set half [expr {[lay::trunk_width $pin] / 2}]
        box values 0 [expr {$y - $half}] 80 [expr {$y + $half}]
        label $pin w m3
        port make
        port class $class
        port use $use
    }

    lassign [lay::bbox_now] bx1 by1 bx2 by2
    set area [expr {($bx2 - $bx1) * ($by2 - $by1) * $lay::grid * $lay::grid}]
    puts [format "size_um = %.1f x %.1f" [expr {($bx2 - $bx1) * $lay::grid}] [expr {($by2 - $by1) * $lay::grid}]]

    writeall force {*}$lay::defs active_inductor bias_cgm chimatch_lna
    puts [format "area_um2 = %.1f" $area]
} message]
if {$status} {
    puts stderr "layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
