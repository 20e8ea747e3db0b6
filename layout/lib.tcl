# Coordinates are Magic internal units (0.005 um). A terminal is a list
# {net x y dir}: met2 exists at x y, and a met2 stub may run from there
# straight up or down (dir) to the net's met3 trunk in the channel.

namespace eval lay {
    variable generated 0
    variable defs {}
    variable grid 0.005
    variable geometry
    variable stub_width 56
    variable stub_pitch 120
    variable stub_clear 90
    variable trunk_space 60
    variable trunk_width 80
    variable wide_nets {vdd vss}
    variable wide_width 160
    variable gap 200
}

proc lay::um {internal} {
    variable grid
    return [format %.3f [expr {$internal * $grid}]]
}

proc lay::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc lay::at {half x y} {
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc lay::mcon {x y} {at 17 $x $y; sky130::mcon_draw}
proc lay::via1 {x y} {at 26 $x $y; sky130::via1_draw}
proc lay::via2 {x y} {at 28 $x $y; sky130::via2_draw}
proc lay::via3 {x y} {at 32 $x $y; sky130::via3_draw}
proc lay::m3pad {x y} {at 52 $x $y; paint m3}

proc lay::new_cell {name} {
    load $name
    units internal
    box values 0 0 0 0
}

# device generation

proc lay::read_geometry {def} {
    variable geometry
    if {[info exists geometry($def)]} {return $geometry($def)}
    writeall force $def
    set handle [open $def.mag r]
    set layer ""
    set rects [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    set geometry($def) $rects
    return $rects
}

proc lay::layer_rects {geometry layers} {
    set result {}
    foreach layer $layers {
        if {[dict exists $geometry $layer]} {lappend result {*}[dict get $geometry $layer]}
    }
    return $result
}

proc lay::bounds {rects} {
    if {[llength $rects] == 0} {error "no shapes to bound"}
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x1 < $bx1} {set bx1 $x1}
        if {$y1 < $by1} {set by1 $y1}
        if {$x2 > $bx2} {set bx2 $x2}
        if {$y2 > $by2} {set by2 $y2}
    }
    return [list $bx1 $by1 $bx2 $by2]
}

proc lay::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# union box of the shapes of layers that touch rect
proc lay::conductor_at {geometry layers rect} {
    set hits {}
    foreach r [layer_rects $geometry $layers] {
        if {[touches $r $rect]} {lappend hits $r}
    }
    return [bounds $hits]
}

# touching rects merged into groups, returned as bounding boxes
proc lay::groups {rects} {
    set boxes {}
    foreach r $rects {
        set merged $r
        set changed 1
        while {$changed} {
            set changed 0
            set rest {}
            foreach b $boxes {
                if {[touches $b $merged]} {
                    set merged [bounds [list $b $merged]]
                    set changed 1
                } else {
                    lappend rest $b
                }
            }
            set boxes $rest
        }
        lappend boxes $merged
    }
    return $boxes
}

proc lay::by_x {boxes} {
    lsort -command {apply {{a b} {expr {[lindex $a 0] - [lindex $b 0]}}}} $boxes
}

proc lay::by_y {boxes} {
    lsort -command {apply {{a b} {expr {[lindex $a 1] - [lindex $b 1]}}}} $boxes
}

# generate a kit device, keep its cell and remove the instance that gencell placed
proc lay::generate {device args} {
    variable generated
    box values 0 0 0 0
    # a fresh instance name each time, because gencell edits an instance
    # that already carries the name instead of making a new one
    set probe generated_[incr generated]
    if {[catch {magic::gencell sky130::$device $probe {*}$args} message]} {
        error "generator $device failed: $message"
    }
    set def [instance list celldef $probe]
    if {$def eq ""} {error "generator $device made no cell"}
    select cell $probe
    delete
    select clear

    # the generator clamps out-of-range values and only prints a message
    set drawn [cellname list property $def parameters]
    foreach {key value} $args {
        if {$key ni {w l nf nx ny}} continue
        if {![dict exists $drawn $key]} {error "$device: generator dropped $key"}
        set got [magic::spice2float [dict get $drawn $key]]
        if {abs($got - $value) > 1e-6} {
            error "$device: generator drew $key = $got instead of $value"
        }
    }
    read_geometry $def
    variable defs
    if {$def ni $defs} {lappend defs $def}
    return $def
}

proc lay::place {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}

proc lay::outline {def} {
    set g [read_geometry $def]
    set rects {}
    dict for {layer list} $g {
        if {$layer in {checkpaint properties}} continue
        lappend rects {*}$list
    }
    return [bounds $rects]
}

proc lay::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# MOS devices
#
# Gate pads are joined on met1 and brought to a met1 spine left of the
# device, source columns to a met2 bar that leaves on the left, drain
# columns to a met2 bar that leaves on the right, and the tap ring to a via
# on its top (dir up) or bottom (dir down) side.

proc lay::mos_cell {model wf nf l} {
    if {$wf < 0.8} {error "finger width $wf um is below the 0.8 um that the bar wiring needs"}
    generate sky130_fd_pr__$model w $wf l $l nf $nf guard 1 full_metal 1 viagt 100 viagb 100
}

proc lay::mos_plan {def} {
    set g [read_geometry $def]
    set contacts [layer_rects $g {ndiffc pdiffc}]
    set columns [by_x [groups $contacts]]
    set fingers [dict get [cellname list property $def parameters] nf]
    if {[llength $columns] != $fingers + 1} {
        error "$def: found [llength $columns] diffusion contact columns for $fingers fingers"
    }
    set m1 {metal1 viali}
    set strips {}
    foreach c $columns {lappend strips [conductor_at $g $m1 $c]}
    set pads {}
    foreach p [groups [layer_rects $g {polycont}]] {lappend pads [conductor_at $g $m1 $p]}
    set rings [groups [layer_rects $g {psubdiffcont nsubdiffcont}]]
    set outline [outline $def]
    dict create strips $strips pads $pads rings $rings outline $outline
}

# draws the wiring of a placed MOS and returns its terminals and footprint
proc lay::mos_wire {def x y dir nets} {
    lassign $nets drain gate source body
    set plan [mos_plan $def]
    lassign [shift [dict get $plan outline] $x $y] ox1 oy1 ox2 oy2
    set xg [expr {$ox1 - 60}]
    set xs [expr {$xg - 120}]
    set xd [expr {$ox2 + 60}]

    # gate
    set top {}
    set bottom {}
    foreach p [dict get $plan pads] {
        set p [shift $p $x $y]
        if {[lindex $p 1] > $y} {lappend top $p} else {lappend bottom $p}
    }
    set rows {}
    foreach row [list $bottom $top] {
        if {[llength $row] == 0} continue
        lassign [bounds $row] rx1 ry1 rx2 ry2
        rect m1 [expr {$xg - 28}] $ry1 $rx2 $ry2
        lappend rows [list $ry1 $ry2]
    }
    set ylow [lindex $rows 0 0]
    set yhigh [lindex $rows end 1]
    rect m1 [expr {$xg - 28}] $ylow [expr {$xg + 28}] $yhigh
    if {$dir eq "up"} {
        set yv [expr {([lindex $rows end 0] + [lindex $rows end 1]) / 2}]
    } else {
        set yv [expr {([lindex $rows 0 0] + [lindex $rows 0 1]) / 2}]
    }
    via1 $xg $yv
    set terminals [list [list $gate $xg $yv $dir]]

    # drain and source bars
    set strips {}
    foreach s [dict get $plan strips] {lappend strips [shift $s $x $y]}
    set low [lindex [bounds $strips] 1]
    set high [lindex [bounds $strips] 3]
    if {$high - $low < 152} {error "$def: finger too short for separate drain and source bars"}
    # the source bar leaves on the left past the gate spine, so it runs on
    # the side of the columns away from the gate via
    if {$dir eq "up"} {
        set yd [expr {$high - 26}]
        set ys [expr {$low + 26}]
    } else {
        set yd [expr {$low + 26}]
        set ys [expr {$high - 26}]
    }
    set dxs {}
    set sxs {}
    set index 0
    foreach s $strips {
        set cx [expr {([lindex $s 0] + [lindex $s 2]) / 2}]
        if {$index % 2 == 0} {
            via1 $cx $yd
            lappend dxs $cx
        } else {
            via1 $cx $ys
            lappend sxs $cx
        }
        incr index
    }
    rect m2 [expr {[lindex $dxs 0] - 36}] [expr {$yd - 36}] [expr {$xd + 28}] [expr {$yd + 36}]
    rect m2 [expr {$xs - 28}] [expr {$ys - 36}] [expr {[lindex $sxs end] + 36}] [expr {$ys + 36}]
    lappend terminals [list $drain $xd $yd $dir] [list $source $xs $ys $dir]

    # tap ring
    set rings {}
    foreach r [dict get $plan rings] {lappend rings [shift $r $x $y]}
    set rings [by_y $rings]
    set side [expr {$dir eq "up" ? [lindex $rings end] : [lindex $rings 0]}]
    lassign $side rx1 ry1 rx2 ry2
    set xb [expr {$rx2 - 40}]
    set yb [expr {($ry1 + $ry2) / 2}]
    via1 $xb $yb
    lappend terminals [list $body $xb $yb $dir]

    dict create terminals $terminals \
        footprint [list [expr {$xs - 28}] $oy1 [expr {$xd + 28}] $oy2]
}

# resistors

proc lay::res_cell {model l {w ""}} {
    set width [expr {$w eq "" ? {} : [list w $w]}]
    generate sky130_fd_pr__$model {*}$width l $l guard 1 full_metal 1 viagl 100
}

proc lay::res_wire {def x y dir nets} {
    lassign $nets near far body
    set g [read_geometry $def]
    set m1 {metal1 viali}
    set ends {}
    foreach c [groups [layer_rects $g {xpolycontact polycont}]] {
        lappend ends [shift [conductor_at $g $m1 $c] $x $y]
    }
    set ends [by_y $ends]
    if {[llength $ends] != 2} {error "$def: expected two resistor ends"}
    lassign [shift [outline $def] $x $y] ox1 oy1 ox2 oy2
    if {$dir eq "up"} {
        lassign $ends farpad nearpad
    } else {
        lassign $ends nearpad farpad
    }
    set xr [expr {$ox2 + 60}]

    lassign $nearpad nx1 ny1 nx2 ny2
    set xn [expr {($nx1 + $nx2) / 2}]
    set yn [expr {($ny1 + $ny2) / 2}]
    via1 $xn $yn

    lassign $farpad fx1 fy1 fx2 fy2
    set yf [expr {($fy1 + $fy2) / 2}]
    rect m1 $fx1 [expr {$yf - 26}] [expr {$xr + 36}] [expr {$yf + 26}]
    via1 $xr $yf

    set rings [by_x [groups [layer_rects $g {psubdiffcont nsubdiffcont}]]]
    lassign [shift [lindex $rings 0] $x $y] rx1 ry1 rx2 ry2
    set xb [expr {($rx1 + $rx2) / 2}]
    set yb [expr {($ry1 + $ry2) / 2}]
    via1 $xb $yb

    dict create terminals [list [list $near $xn $yn $dir] [list $far $xr $yf $dir] \
                               [list $body $xb $yb $dir]] \
        footprint [list [expr {$xb - 60}] $oy1 [expr {$xr + 28}] $oy2]
}

# MIM capacitors
#
# Columns of the generated array are joined on the channel side of the
# array: bottom plates by met4 straps to a met3 bar, top plates by a met4
# bar further out. Terminals sit on the bars.

proc lay::cap_cell {w l mult} {
    set ny 1
    for {set i 1} {$i * $i <= $mult} {incr i} {
        if {$mult % $i == 0} {set ny $i}
    }
    set nx [expr {$mult / $ny}]
    generate sky130_fd_pr__cap_mim_m3_1 w $w l $l nx $nx ny $ny bconnect 1 tconnect 1
}

proc lay::cap_wire {def x y dir nets} {
    lassign $nets topnet bottomnet
    set g [read_geometry $def]
    set units {}
    foreach u [groups [layer_rects $g {mimcap mimcapcontact}]] {lappend units [shift $u $x $y]}
    set plates {}
    foreach p [groups [layer_rects $g {metal3 via3}]] {lappend plates [shift $p $x $y]}
    set straps {}
    foreach v [groups [layer_rects $g {via3}]] {
        lappend straps [shift [conductor_at $g {metal4 via3} $v] $x $y]
    }
    set drawn [cellname list property $def parameters]
    if {[llength $units] != [dict get $drawn nx] * [dict get $drawn ny]} {
        error "$def: found [llength $units] capacitor units"
    }
    lassign [bounds $units] cx1 cy1 cx2 cy2
    lassign [bounds $plates] ox1 oy1 ox2 oy2

    # met3 other than the plates must keep 1.34 um from the cap layer (capm.11),
    # so the bottom plates are joined on met4 and dropped to met3 well away
    if {$dir eq "down"} {
        set sign -1
        set ybottom [expr {$cy1 - 400}]
    } else {
        set sign 1
        set ybottom [expr {$cy2 + 400}]
    }
    set ytop [expr {$ybottom + $sign * 240}]

    set columns [dict create]
    foreach u $units {
        dict lappend columns [expr {([lindex $u 0] + [lindex $u 2]) / 2}] $u
    }
    foreach cx [lsort -integer [dict keys $columns]] {
        set column [by_y [dict get $columns $cx]]
        set unit [expr {$dir eq "down" ? [lindex $column 0] : [lindex $column end]}]
        lassign $unit ux1 uy1 ux2 uy2
        set strap {}
        foreach s $straps {
            if {[lindex $s 0] > $ux2 && ($strap eq {} || [lindex $s 0] < [lindex $strap 0])
                && [lindex $s 1] <= $uy2 && [lindex $s 3] >= $uy1} {
                set strap $s
            }
        }
        if {$strap eq {}} {error "$def: no bottom plate strap right of a unit"}
        lassign $strap sx1 sy1 sx2 sy2
        set sxc [expr {($sx1 + $sx2) / 2}]
        if {$dir eq "down"} {
            rect m4 $sx1 [expr {$ybottom - 40}] $sx2 $sy1
        } else {
            rect m4 $sx1 $sy2 $sx2 [expr {$ybottom + 40}]
        }
        via3 $sxc $ybottom
        rect m4 [expr {$cx - 52}] $ytop [expr {$cx + 52}] [expr {($uy1 + $uy2) / 2}]
    }
    rect m3 $ox1 [expr {$ybottom - 40}] $ox2 [expr {$ybottom + 40}]
    rect m4 $ox1 [expr {$ytop - 40}] $ox2 [expr {$ytop + 40}]

    # terminal positions along the bars are chosen by the router
    set range [list [expr {$ox1 + 60}] [expr {$ox2 - 60}]]
    if {$dir eq "down"} {
        set footprint [list [expr {$ox1 - 100}] [expr {$ytop - 60}] [expr {$ox2 + 100}] $oy2]
    } else {
        set footprint [list [expr {$ox1 - 100}] $oy1 [expr {$ox2 + 100}] [expr {$ytop + 60}]]
    }
    dict create terminals [list \
        [list $topnet [expr {$ox1 + 60}] $ytop $dir [list {*}$range {via3 via2 m3pad}]] \
        [list $bottomnet [expr {$ox2 - 60}] $ybottom $dir [list {*}$range {via2}]]] \
        footprint $footprint
}

# substrate ring: a closed p+ tap ring on li whose inner edge is box
proc lay::tap_ring {x1 y1 x2 y2} {
    set w 34
    set ox1 [expr {$x1 - $w}]
    set oy1 [expr {$y1 - $w}]
    set ox2 [expr {$x2 + $w}]
    set oy2 [expr {$y2 + $w}]
    foreach r [list [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
                   [list $ox1 $oy1 $x1 $oy2] [list $x2 $oy1 $ox2 $oy2]] {
        rect psd {*}$r
        rect li {*}$r
    }
    set c 96
    rect psc [expr {$ox1 + $c}] $oy1 [expr {$ox2 - $c}] $y1
    rect psc [expr {$ox1 + $c}] $y2 [expr {$ox2 - $c}] $oy2
    rect psc $ox1 [expr {$oy1 + $c}] $x1 [expr {$oy2 - $c}]
    rect psc $x2 [expr {$oy1 + $c}] $ox2 [expr {$oy2 - $c}]
    return [list $ox1 $oy1 $ox2 $oy2]
}

# channel routing
#
# terminals below the channel point up, those above point down. Every net
# gets one met3 trunk; stubs are met2 with a via2 on the trunk.

proc lay::trunk_width {net} {
    variable wide_nets
    variable wide_width
    variable trunk_width
    expr {$net in $wide_nets ? $wide_width : $trunk_width}
}

proc lay::channel_plan {nets ybase} {
    variable trunk_space
    set ys [dict create]
    set y [expr {$ybase + $trunk_space}]
    foreach net $nets {
        set w [trunk_width $net]
        dict set ys $net [expr {$y + $w / 2}]
        incr y [expr {$w + $trunk_space}]
    }
    dict set ys top $y
    return $ys
}

proc lay::collides {stub stubs} {
    variable stub_clear
    lassign $stub na xa ya1 ya2
    foreach other $stubs {
        lassign $other nb xb yb1 yb2
        if {abs($xa - $xb) >= $stub_clear} continue
        if {$ya2 + 60 < $yb1 || $yb2 + 60 < $ya1} continue
        return 1
    }
    return 0
}

proc lay::stub_span {plan terminal} {
    lassign $terminal net x y dir
    if {![dict exists $plan $net]} {error "net $net has no trunk in the channel"}
    set ty [dict get $plan $net]
    if {$dir eq "up" && $y > $ty} {error "terminal of $net at [um $x] [um $y] lies above its trunk"}
    if {$dir eq "down" && $y < $ty} {error "terminal of $net at [um $x] [um $y] lies below its trunk"}
    list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]
}

# terminals with a fifth element {xmin xmax vias} may slide along their bar
proc lay::route {terminals nets ybase {extend {}}} {
    variable stub_width
    set plan [channel_plan $nets $ybase]
    set half [expr {$stub_width / 2}]
    set stubs {}
    foreach t $terminals {
        if {[llength $t] > 4} continue
        set stub [stub_span $plan $t]
        if {[collides $stub $stubs]} {
            lassign $t net x y
            error "stub of $net at [um $x] um collides"
        }
        lappend stubs $stub
    }
    foreach t $terminals {
        if {[llength $t] <= 4} continue
        lassign $t net x y dir flex
        lassign $flex xmin xmax vias
        set found 0
        for {set step 0} {$step <= $xmax - $xmin} {incr step 10} {
            foreach candidate [list [expr {$x + $step}] [expr {$x - $step}]] {
                if {$candidate < $xmin || $candidate > $xmax} continue
                set stub [stub_span $plan [list $net $candidate $y $dir]]
                if {![collides $stub $stubs]} {set found 1; break}
            }
            if {$found} break
        }
        if {!$found} {error "no free place for the stub of $net near [um $x] um"}
        foreach via $vias {$via $candidate $y}
        lappend stubs $stub
    }
    set spans [dict create]
    foreach s $stubs {
        lassign $s net x y1 y2
        rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        via2 $x [dict get $plan $net]
        dict lappend spans $net $x
    }
    set trunks [dict create]
    foreach net $nets {
        set ty [dict get $plan $net]
        set xs [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
        if {[dict exists $extend $net]} {lappend xs {*}[dict get $extend $net]}
        if {[llength $xs] == 0} {error "net $net has nothing to connect"}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
        set w [trunk_width $net]
        rect m3 $x1 [expr {$ty - $w / 2}] $x2 [expr {$ty + $w / 2}]
        dict set trunks $net [list $x1 $x2 $ty]
    }
    dict set trunks top [dict get $plan top]
    return $trunks
}

# port stubs of a subcell: from the trunk up to the cell's edge at yedge,
# labelled there on met2
proc lay::port_stubs {trunks ports xstart yedge} {
    variable stub_width
    variable stub_pitch
    set half [expr {$stub_width / 2}]
    set x $xstart
    set result {}
    foreach net $ports {
        set ty [lindex [dict get $trunks $net] 2]
        rect m2 [expr {$x - $half}] $ty [expr {$x + $half}] $yedge
        via2 $x $ty
        box values [expr {$x - $half}] [expr {$yedge - $stub_width}] [expr {$x + $half}] $yedge
        label $net c m2
        port make
        lappend result [list $net $x $yedge up]
        incr x $stub_pitch
    }
    return $result
}

# parts
#
# A part is a dict with kind (mos, res, cap or cell), def, name and nets.
# For a cell, nets maps its port names to the parent's nets, and its outline
# and terminals come from lay::cells, filled in when the cell was built.

namespace eval lay {variable cells}

proc lay::plan {part dir} {
    variable cells
    set kind [dict get $part kind]
    set def [dict get $part def]
    if {$kind eq "cell"} {
        set record $cells($def)
        return [dict create outline [dict get $record outline] \
                    footprint [dict get $record outline] terminals {}]
    }
    set wired [wire_at $kind $def 0 0 $dir [dict get $part nets] 0]
    dict set wired outline [outline $def]
    return $wired
}

proc lay::put {part x y dir} {
    variable cells
    set kind [dict get $part kind]
    set def [dict get $part def]
    place $def [dict get $part name] $x $y
    if {$kind ne "cell"} {
        return [wire_at $kind $def $x $y $dir [dict get $part nets] 1]
    }
    set record $cells($def)
    set terminals {}
    foreach t [dict get $record terminals] {
        lassign $t port tx ty tdir
        lappend terminals [list [dict get $part nets $port] [expr {$tx + $x}] [expr {$ty + $y}] $tdir]
    }
    dict create terminals $terminals footprint [shift [dict get $record outline] $x $y]
}

# parts below a channel (dir up) are centred on yref, parts above it
# (dir down) have their footprints' lower edges on yref
proc lay::row {parts xstart yref dir} {
    variable gap
    set x $xstart
    set terminals {}
    set footprints {}
    foreach part $parts {
        set planned [plan $part $dir]
        lassign [dict get $planned outline] ox1 oy1 ox2 oy2
        lassign [dict get $planned footprint] fx1 fy1
        if {$dir eq "up"} {
            set yoff [expr {$yref - ($oy1 + $oy2) / 2}]
        } else {
            set yoff [expr {$yref - $fy1}]
        }
        set wired [put $part [expr {$x - $fx1}] $yoff $dir]
        lappend terminals {*}[dict get $wired terminals]
        lappend footprints [dict get $wired footprint]
        set x [expr {[lindex [dict get $wired footprint] 2] + $gap}]
    }
    dict create terminals $terminals footprints $footprints end $x
}

# wiring is planned once without painting (paint 0) to learn the footprint
proc lay::wire_at {kind def x y dir nets paint} {
    if {!$paint} {tech lock *}
    set code [catch {
        switch -- $kind {
            mos {mos_wire $def $x $y $dir $nets}
            res {res_wire $def $x $y $dir $nets}
            cap {cap_wire $def $x $y $dir $nets}
            default {error "unknown part kind $kind"}
        }
    } result]
    if {!$paint} {tech unlock *}
    if {$code} {error $result}
    return $result
}

# a subcell: parts in one row below its channel, ports on met2 at the
# cell's upper edge, left of the parts
proc lay::build_cell {name parts nets ports} {
    variable cells
    variable stub_pitch
    variable gap
    new_cell $name
    set xports 200
    set xparts [expr {$xports + [llength $ports] * $stub_pitch + $gap}]
    set placed [row $parts $xparts 0 up]
    set ybase [expr {[lindex [bounds [dict get $placed footprints]] 3] + $gap}]
    set yedge [expr {[dict get [channel_plan $nets $ybase] top] + 100}]
    set extend [dict create]
    set x $xports
    foreach port $ports {
        dict lappend extend $port $x
        incr x $stub_pitch
    }
    set trunks [route [dict get $placed terminals] $nets $ybase $extend]
    set terminals [port_stubs $trunks $ports $xports $yedge]
    set cells($name) [dict create outline [bbox_now] terminals $terminals]
    return $cells($name)
}

proc lay::bbox_now {} {
    select top cell
    set b [box values]
    select clear
    return $b
}
