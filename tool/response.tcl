package require math::complexnumbers

namespace eval ::chimatch::response {
    namespace import ::math::complexnumbers::complex ::math::complexnumbers::mod \
        ::math::complexnumbers::arg ::math::complexnumbers::conj
    variable points {1e8 6e8 1.2e9}
    variable noise_points {2e8 6e8 1.2e9}
    variable tones {1.0e9 1.01e9}
    variable rs 50.0
    variable rl 50.0
    # the package of benches/noise.sp, benches/twotone.sp and benches/sp.sp
    variable package {lbond 1e-9 rbond 0.1 cpad 150e-15}
    # extracted net names of the nodes that take wiring capacitance
    variable wired {in in g1 g1 g2 g2 d2 d2 g3 g3 g4 g4 d3 d3 xai_x x xai_y y xai_z z out out}
    # devices whose products are summed at out, by path
    variable path_devices {
        cg {M1 M2 M6}
        cs {M3 M4 M5 M7 M8 M9 M10 M11}
    }
}

# complex arithmetic on {re im} pairs
proc ::chimatch::response::c {re {im 0.0}} {
    return [complex [expr {double($re)}] [expr {double($im)}]]
}

proc ::chimatch::response::add {args} {
    set sum [c 0]
    foreach term $args {
        set sum [::math::complexnumbers::+ $sum $term]
    }
    return $sum
}

proc ::chimatch::response::sub {a b} {
    return [::math::complexnumbers::- $a $b]
}

proc ::chimatch::response::mul {args} {
    set product [c 1]
    foreach factor $args {
        set product [::math::complexnumbers::* $product $factor]
    }
    return $product
}

proc ::chimatch::response::div {a b what} {
    if {[mod $b] == 0} {
        ::chimatch::fail "response: $what is zero"
    }
    return [::math::complexnumbers::/ $a $b]
}

proc ::chimatch::response::scale {factor z} {
    return [mul [c $factor] $z]
}

proc ::chimatch::response::jw {f capacitance} {
    return [c 0 [expr {2 * acos(-1) * $f * $capacitance}]]
}

proc ::chimatch::response::series {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# gaussian elimination with partial pivoting on a small complex system
proc ::chimatch::response::solve {matrix vector what} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix_rows [concat [lindex $matrix $row] [list [lindex $vector $row]]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[mod [lindex $matrix_rows $row $column]] > [mod [lindex $matrix_rows $pivot $column]]} {
                set pivot $row
            }
        }
        if {[mod [lindex $matrix_rows $pivot $column]] == 0} {
            ::chimatch::fail "response: the nodal equations of $what are singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix_rows $pivot]
            lset matrix_rows $pivot [lindex $matrix_rows $column]
            lset matrix_rows $column $swap
        }
        set head [lindex $matrix_rows $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [div [lindex $matrix_rows $row $column] [lindex $head $column] $what]
            set updated {}
            foreach value [lindex $matrix_rows $row] top $head {
                lappend updated [sub $value [mul $factor $top]]
            }
            lset matrix_rows $row $updated
        }
    }
    set result [lrepeat $size {}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix_rows $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [sub $sum [mul [lindex $matrix_rows $row $column] [lindex $result $column]]]
        }
        lset result $row [div $sum [lindex $matrix_rows $row $row] $what]
    }
    return $result
}

# small-signal values of the block from the prediction: each device's gm, gmb,
# gds, capacitances with overlap and Taylor coefficients, and the passives
proc ::chimatch::response::values {prediction} {
    set values [dict create]
    dict for {name record} [dict get $prediction transistors] {
        if {$name in $::chimatch::predict::off} continue
        set label [string tolower [string range $name 1 end]]
        foreach field {gm gmb gds cdb csb} {
            dict set values $field$label [dict get $record $field]
        }
        set cgb [expr {max(0.0, [dict get $record cgg] - [dict get $record cgs] - [dict get $record cgd])}]
        dict set values cgs$label [expr {[dict get $record cgs] + [dict get $record cgso]}]
        dict set values cgd$label [expr {[dict get $record cgd] + [dict get $record cgdo]}]
        dict set values cgb$label $cgb
        dict set values taylor$label [dict get $record taylor]
    }
    dict for {name ohms} [dict get $prediction resistors] {
        dict set values [string tolower $name] $ohms
    }
    dict for {name farads} [dict get $prediction capacitors] {
        dict set values [string tolower $name] $farads
    }
    return $values
}

# options of one evaluation: the paths left on, the package, extra node capacitance
proc ::chimatch::response::options {arguments} {
    set options [dict create paths both package bench extra {} tables {}]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            ::chimatch::fail "response: unknown option $key (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    if {[dict get $options paths] ni {both cs cg}} {
        ::chimatch::fail "response: paths must be both, cs or cg, not [dict get $options paths]"
    }
    if {[dict get $options package] ni {bench none open}} {
        ::chimatch::fail "response: package must be bench, none or open, not [dict get $options package]"
    }
    dict for {net farads} [dict get $options extra] {
        if {$net ni [dict values $::chimatch::response::wired]} {
            ::chimatch::fail "response: extra capacitance on $net; only [join [dict values $::chimatch::response::wired] {, }] take it"
        }
        if {![string is double -strict $farads] || $farads < 0} {
            ::chimatch::fail "response: extra capacitance on $net is '$farads', not a number of at least 0"
        }
    }
    return $options
}

proc ::chimatch::response::extra {options net} {
    if {[dict exists $options extra $net]} {
        return [dict get $options extra $net]
    }
    return 0.0
}

# the source seen from in and the load seen from out, with the bench's package
# where it is asked for: {source admittance, EMF share at in} and {load
# admittance, share of out at the board}; open leaves in undriven, to read Zin
proc ::chimatch::response::source {f options} {
    variable rs
    variable package
    switch -- [dict get $options package] {
        none {return [list [c [expr {1.0 / $rs}]] [c 1]]}
        open {return [list [c 0] [c 0]]}
    }
    set wire [add [c [expr {$rs + [dict get $package rbond]}]] [jw $f [dict get $package lbond]]]
    set pad [jw $f [dict get $package cpad]]
    set admittance [add [div [c 1] $wire "the input wire"] $pad]
    set share [div [c 1] [add [c 1] [mul $wire $pad]] "the input divider"]
    return [list $admittance $share]
}

proc ::chimatch::response::load {f options} {
    variable rl
    variable package
    if {[dict get $options package] ne "bench"} {
        return [list [c [expr {1.0 / $rl}]] [c 1]]
    }
    set wire [add [c [expr {$rl + [dict get $package rbond]}]] [jw $f [dict get $package lbond]]]
    set admittance [add [div [c 1] $wire "the output wire"] [jw $f [dict get $package cpad]]]
    set share [div [c $rl] $wire "the output wire"]
    return [list $admittance $share]
}

# share of in that reaches a gate through its coupling capacitor
proc ::chimatch::response::gate_share {coupling gate} {
    return [expr {$coupling / ($coupling + $gate)}]
}

# the linear block at one frequency: node voltages for an EMF at the source
# (volts, at the board side of the package) and currents injected at nodes
proc ::chimatch::response::linear {values f emf injections options} {
    dict with values {}
    set paths [dict get $options paths]
    set omega [expr {2 * acos(-1) * $f}]
    foreach node {in g2 d2 d3 x y z out} {
        set current($node) [c 0]
    }
    dict for {node value} $injections {
        if {![info exists current($node)]} {
            ::chimatch::fail "response: no node $node to inject into"
        }
        set current($node) [add $current($node) $value]
    }

    # source and output load
    lassign [source $f $options] ysource share_source
    lassign [load $f $options] yload share_load

    # M5's gain from d3 to out, for its Miller term
    set gain5 [expr {$gm5 / ($gm6 + $gmb6 + $gds6 + $gds5 + 1.0 / $::chimatch::response::rl)}]

    # gates behind their coupling capacitors
    set gate1 [expr {$cgs1 + $cgb1 + (1 + $gm1 * $r1) * $cgd1 + [extra $options g1]}]
    set share1 [gate_share $c1 $gate1]
    set load_in [expr {[series $c1 $gate1] + $csb2 + $cdb12 + $cgd12 + [extra $options in]}]
    set share3 0.0
    set share4 0.0
    if {$paths ne "cg"} {
        set cs_gain [d3_gain_estimate $values]
        set gate3 [expr {$cgs3 + $cgb3 + (1 + $cs_gain) * $cgd3 + [extra $options g3]}]
        set gate4 [expr {$cgs4 + $cgb4 + (1 + $cs_gain) * $cgd4 + [extra $options g4]}]
        set share3 [gate_share $c3 $gate3]
        set share4 [gate_share $c4 $gate4]
        set load_in [expr {$load_in + [series $c3 $gate3] + [series $c4 $gate4]}]
    }
    set sink [expr {$gds12 / (1 + ($gm12 + $gmb12 + $gds12) * $r12)}]

    # input cluster: in, g2, d2
    set follower [expr {$gm6 / ($gm6 + $gmb6 + $gds6 + $gds5 + 1.0 / $::chimatch::response::rl)}]
    set cd2 [expr {$cdb2 + $cgd6 + $cgb6 + $cgs6 * (1 - $follower) + [extra $options d2]}]
    set cg2 [expr {$cgb2 + $cdb1 + [extra $options g2]}]
    set m2 [expr {$gm2 + $gmb2 + $gds2}]
    set row_in [list \
        [add $ysource [c [expr {$m2 + $sink}] [expr {$omega * ($load_in + $cgs2)}]]] \
        [c [expr {-$gm2}] [expr {-$omega * $cgs2}]] \
        [c [expr {-$gds2}]]]
    set row_g2 [list \
        [c [expr {$gm1 * $share1}] [expr {-$omega * ($cgs2 + $cgd1 * $share1)}]] \
        [c [expr {1.0 / $r1 + $gds1}] [expr {$omega * ($cg2 + $cgs2 + $cgd2 + $cgd1)}]] \
        [c 0 [expr {-$omega * $cgd2}]]]
    set row_d2 [list \
        [c [expr {-($gm2 + $gmb2 + $gds2)}]] \
        [c $gm2 [expr {-$omega * $cgd2}]] \
        [c [expr {1.0 / $r3 + $gds2}] [expr {$omega * ($cd2 + $cgd2)}]]]
    set drive_in [add $current(in) [mul $ysource $share_source [c $emf]]]
    set vector [list $drive_in $current(g2) $current(d2)]
    if {$paths eq "cs"} {
        # d2 held at AC ground
        set row_in [lreplace $row_in 2 2 [c 0]]
        set row_g2 [lreplace $row_g2 2 2 [c 0]]
        set row_d2 [list [c 0] [c 0] [c 1]]
        set vector [lreplace $vector 2 2 [c 0]]
    }
    lassign [solve [list $row_in $row_g2 $row_d2] $vector "the input cluster"] vin vg2 vd2

    # d3 cluster: d3, x, y, z, with M9 degenerated by R5
    set degeneration [expr {1 + ($gm9 + $gmb9 + $gds9) * $r5}]
    set cd3 [expr {$cdb3 + $cdb4 + $cgd3 + $cgd4 + $cgs5 + $cgb5 + (1 + $gain5) * $cgd5
        + $cgs8 + $cgb8 + $cdb9 + $cgd9 + [extra $options d3]}]
    set cx_node [expr {$cx + $cgs7 + $cgb7 + $cdb7 + $cdb8 + $cgs10 + $cgb10 + $cgd10 + [extra $options x]}]
    set cy_node [expr {[::chimatch::inductor::node_y_capacitance cgs9 $cgs9 cgb9 $cgb9 cgd9 $cgd9 \
        gm9 $gm9 gmb9 $gmb9 gds9 $gds9 r5 $r5 cdb10 $cdb10 cgd10 $cgd10] + [extra $options y]}]
    set cz_node [expr {$cgs11 + $cgb11 + $cdb11 + [extra $options z]}]
    set g6 [expr {1.0 / $r6}]
    set matrix [list \
        [list [c [expr {$gds3 + $gds4 + $gds9 / $degeneration}] [expr {$omega * ($cd3 + $cgd8)}]] \
            [c 0 [expr {-$omega * $cgd8}]] [c [expr {$gm9 / $degeneration}]] [c 0]] \
        [list [c $gm8 [expr {-$omega * $cgd8}]] [c [expr {$gm7 + $gds7 + $gds8}] [expr {$omega * ($cx_node + $cgd8)}]] \
            [c 0] [c 0]] \
        [list [c 0] [c $gm10] [c [expr {$gds10 + $g6}] [expr {$omega * $cy_node}]] [c [expr {-$g6}]]] \
        [list [c 0] [c 0] [c [expr {-$g6}]] [c [expr {$gm11 + $gds11 + $g6}] [expr {$omega * $cz_node}]]]]
    set vg3 [scale $share3 $vin]
    set vg4 [scale $share4 $vin]
    set pair [add [scale [expr {-$gm3}] $vg3] [scale [expr {-$gm4}] $vg4] \
        [mul [jw $f $cgd3] $vg3] [mul [jw $f $cgd4] $vg4]]
    lassign [solve $matrix [list [add $current(d3) $pair] $current(x) $current(y) $current(z)] \
        "the d3 cluster"] vd3 vx vy vz

    # out: the follower, M5 and the load
    set cout [expr {$cdb5 + $csb6 + $cgd5 + $cgs6 + [extra $options out]}]
    set yout [add [c [expr {$gm6 + $gmb6 + $gds6 + $gds5}] [expr {$omega * $cout}]] $yload]
    set drive [add [scale $gm6 $vd2] [mul [jw $f $cgs6] $vd2] [scale [expr {-$gm5}] $vd3] \
        [mul [jw $f $cgd5] $vd3] $current(out)]
    set vout [div $drive $yout "the out admittance"]

    set vs9 [scale [expr {$r5 / $degeneration}] [add [scale $gm9 $vy] [scale $gds9 $vd3]]]
    return [dict create in $vin g1 [scale $share1 $vin] g2 $vg2 d2 $vd2 g3 $vg3 g4 $vg4 \
        d3 $vd3 x $vx y $vy z $vz s9 $vs9 out $vout board [mul $share_load $vout]]
}

# |d3/in| for the Miller terms at the gates of the pair, from the low-frequency port of the active inductor
proc ::chimatch::response::d3_gain_estimate {values} {
    dict with values {}
    set loop [::chimatch::inductor::series_resistance gm7 $gm7 gds7 $gds7 gds8 $gds8 gm8 $gm8 \
        gm9 $gm9 gmb9 $gmb9 gds9 $gds9 r5 $r5 gm10 $gm10 gds10 $gds10 r6 $r6 gm11 $gm11 gds11 $gds11]
    set load [expr {1.0 / (1.0 / $loop + $gds3 + $gds4)}]
    return [expr {($gm3 + $gm4) * $load}]
}

# gate and drain control voltages {u w} of each device from the node voltages:
# VGS and VDS, or VSG and VSD for the pfets
proc ::chimatch::response::controls {nodes} {
    foreach node {in g1 g2 d2 g3 g4 d3 x y z s9 out} {
        set $node [dict get $nodes $node]
    }
    return [dict create \
        M1 [list $g1 $g2] \
        M2 [list [sub $g2 $in] [sub $d2 $in]] \
        M3 [list $g3 $d3] \
        M4 [list [scale -1 $g4] [scale -1 $d3]] \
        M5 [list $d3 $out] \
        M6 [list [sub $d2 $out] [scale -1 $out]] \
        M7 [list [scale -1 $x] [scale -1 $x]] \
        M8 [list $d3 $x] \
        M9 [list [sub $y $s9] [sub $d3 $s9]] \
        M10 [list [scale -1 $x] [scale -1 $y]] \
        M11 [list $z $z]]
}

# second- and third-order forms of the drain current in {u w}: B(p, q) is the
# symmetric bilinear form with B(x, x) the second-order term, C(p, q, r) the
# trilinear one with C(x, x, x) the third-order term
proc ::chimatch::response::bilinear {taylor p q} {
    lassign $p pu pw
    lassign $q qu qw
    return [scale 0.5 [add [scale [dict get $taylor uu] [mul $pu $qu]] \
        [scale [dict get $taylor uw] [add [mul $pu $qw] [mul $pw $qu]]] \
        [scale [dict get $taylor ww] [mul $pw $qw]]]]
}

proc ::chimatch::response::trilinear {taylor p q r} {
    lassign $p pu pw
    lassign $q qu qw
    lassign $r ru rw
    return [scale [expr {1.0 / 6}] [add [scale [dict get $taylor uuu] [mul $pu $qu $ru]] \
        [scale [dict get $taylor uuw] [add [mul $pu $qu $rw] [mul $pu $qw $ru] [mul $pw $qu $ru]]] \
        [scale [dict get $taylor uww] [add [mul $pu $qw $rw] [mul $pw $qu $rw] [mul $pw $qw $ru]]] \
        [scale [dict get $taylor www] [mul $pw $qw $rw]]]]
}

proc ::chimatch::response::conjugate {pair} {
    return [lmap value $pair {conj $value}]
}

# where a device's drain current goes: nfet drain current leaves the drain
# node, pfet drain current enters it; M9's product is divided by its degeneration
proc ::chimatch::response::injection {name current values} {
    dict with values {}
    switch -- $name {
        M1 {return [dict create g2 [scale -1 $current]]}
        M2 {return [dict create d2 [scale -1 $current] in $current]}
        M3 {return [dict create d3 [scale -1 $current]]}
        M4 {return [dict create d3 $current]}
        M5 {return [dict create out [scale -1 $current]]}
        M6 {return [dict create out $current]}
        M7 {return [dict create x $current]}
        M8 {return [dict create x [scale -1 $current]]}
        M9 {return [dict create d3 [scale [expr {-1.0 / (1 + ($gm9 + $gmb9 + $gds9) * $r5)}] $current]]}
        M10 {return [dict create y $current]}
        M11 {return [dict create z [scale -1 $current]]}
    }
    ::chimatch::fail "response: no injection for device $name"
}

proc ::chimatch::response::merge {into more} {
    dict for {node value} $more {
        if {[dict exists $into $node]} {
            set value [add [dict get $into $node] $value]
        }
        dict set into $node $value
    }
    return $into
}

# third-order products of a two-tone at out: each device's own third-order
# term and its second-order term mixing the fundamental with the second-order
# voltages at the tone difference and at twice the first tone
proc ::chimatch::response::intermod {prediction args} {
    variable tones
    variable rs
    set options [options [dict remove $args level_dbm]]
    set level [expr {[dict exists $args level_dbm] ? [dict get $args level_dbm] : -40.0}]
    if {![string is double -strict $level]} {
        ::chimatch::fail "response: level_dbm must be a number, not $level"
    }
    set values [values $prediction]
    lassign $tones f1 f2
    set emf [expr {sqrt(8 * $rs * 1e-3 * 10 ** ($level / 10.0))}]
    set difference [expr {$f2 - $f1}]
    set double [expr {2 * $f1}]
    set product [expr {2 * $f1 - $f2}]

    set first [linear $values $f1 $emf {} $options]
    set second [linear $values $f2 $emf {} $options]
    set x1 [controls $first]
    set x2 [controls $second]
    set names [dict keys $x1]

    # second-order currents and the node voltages they leave
    set low {}
    set high {}
    foreach name $names {
        set taylor [dict get $values taylor[string tolower [string range $name 1 end]]]
        set a [dict get $x1 $name]
        set b [dict get $x2 $name]
        set low [merge $low [injection $name [bilinear $taylor $b [conjugate $a]] $values]]
        set high [merge $high [injection $name [scale 0.5 [bilinear $taylor $a $a]] $values]]
    }
    set at_difference [linear $values $difference 0.0 $low $options]
    set at_double [linear $values $double 0.0 $high $options]
    set b_controls [controls $at_difference]
    set c_controls [controls $at_double]

    # third-order currents, each solved alone so that its part at out is known
    set parts [dict create]
    set total [c 0]
    foreach name $names {
        set taylor [dict get $values taylor[string tolower [string range $name 1 end]]]
        set a [dict get $x1 $name]
        set b [dict get $x2 $name]
        set own [scale 0.75 [trilinear $taylor $a $a [conjugate $b]]]
        set mixing [add [bilinear $taylor $a [conjugate [dict get $b_controls $name]]] \
            [bilinear $taylor [dict get $c_controls $name] [conjugate $b]]]
        set out_own [dict get [linear $values $product 0.0 [injection $name $own $values] $options] out]
        set out_mixing [dict get [linear $values $product 0.0 [injection $name $mixing $values] $options] out]
        dict set parts $name [dict create own $out_own mixing $out_mixing]
        set total [add $total $out_own $out_mixing]
    }

    set fundamental [dict get $first out]
    set ratio [expr {[mod $fundamental] / [mod $total]}]
    set iip3 [expr {$level + 10 * log10($ratio)}]
    set path_parts [dict create]
    dict for {path members} $::chimatch::response::path_devices {
        set sum [c 0]
        foreach name $members {
            set sum [add $sum [dict get $parts $name own] [dict get $parts $name mixing]]
        }
        dict set path_parts $path $sum
    }
    return [dict create fundamental $fundamental im3 $total iip3 $iip3 level_dbm $level \
        d3_difference [dict get $at_difference d3] d3_double [dict get $at_double d3] \
        in_difference [dict get $at_difference in] in_double [dict get $at_double in] \
        d2_difference [dict get $at_difference d2] d2_double [dict get $at_double d2] \
        devices $parts paths $path_parts]
}

# S-parameters at the board side of the package with 50 ohm ports
proc ::chimatch::response::sparameters {values f options} {
    variable rs
    variable package
    set nodes [linear $values $f 1.0 {} $options]
    set device [dict get [linear $values $f 0.0 [dict create in [c 1]] [dict merge $options {package open}]] in]
    set board $device
    if {[dict get $options package] eq "bench"} {
        set pad [jw $f [dict get $package cpad]]
        set die [div [c 1] [add [div [c 1] $device "Zin"] $pad] "the input node admittance"]
        set board [add $die [c [dict get $package rbond]] [jw $f [dict get $package lbond]]]
    }
    set s11 [div [sub $board [c $rs]] [add $board [c $rs]] "the sum of Zin and the port"]
    set s21 [scale 2.0 [dict get $nodes board]]
    return [dict create zin $device zboard $board s11 $s11 s21 $s21]
}

proc ::chimatch::response::db {z} {
    set magnitude [mod $z]
    if {$magnitude == 0} {
        return -Inf
    }
    return [expr {20 * log10($magnitude)}]
}

# in to out gain of one path alone
proc ::chimatch::response::path_gain {values f options path} {
    set nodes [linear $values $f 1.0 {} [dict merge $options [dict create paths $path package none]]]
    return [div [dict get $nodes out] [dict get $nodes in] "v(in)"]
}

proc ::chimatch::response::gamma {noise prediction name f} {
    set record [dict get $prediction transistors $name]
    set gmid [expr {[dict get $record gm] / [dict get $record id]}]
    return [::chimatch::lookup::gamma $noise [dict get $record model] [dict get $record length] $gmid $f]
}

# noise factor terms at one frequency, each a share of the source's noise
proc ::chimatch::response::noise_terms {prediction values noise f options} {
    variable rs
    variable rl
    set kelvin [expr {273.15 + [dict get $prediction temperature]}]
    foreach name {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12} {
        set label [string tolower [string range $name 1 end]]
        set entry [gamma $noise $prediction $name $f]
        set gamma$label [dict get $entry gamma]
        set flicker$label [dict get $entry flicker]
    }
    dict with values {}

    set device [dict get [linear $values $f 0.0 [dict create in [c 1]] [dict merge $options {package open}]] in]
    set gin [lindex [div [c 1] $device "Zin"] 0]
    set cs [path_gain $values $f $options cs]
    set cg [path_gain $values $f $options cg]
    set delta [::chimatch::paths::mismatch cs $cs cg $cg]
    set common [list rs $rs gin $gin delta $delta]

    set pair [::chimatch::noisefactor::cs_pair gamma3 $gamma3 gm3 $gm3 gamma4 $gamma4 gm4 $gm4 \
        {*}$common temperature $kelvin]
    set pair_flicker [expr {($gamma3 * $gm3 * $flicker3 + $gamma4 * $gm4 * $flicker4)
        / ($gamma3 * $gm3 + $gamma4 * $gm4)}]
    set terms [dict create source 1.0 pair [expr {$pair * (1 + $pair_flicker)}]]

    # active inductor, source by source
    set ct [expr {$cx + $cgs7 + $cgb7 + $cdb7 + $cdb8 + $cgs10 + $cgb10 + $cgd10 + [extra $options x]}]
    set cy [expr {[::chimatch::inductor::node_y_capacitance cgs9 $cgs9 cgb9 $cgb9 cgd9 $cgd9 \
        gm9 $gm9 gmb9 $gmb9 gds9 $gds9 r5 $r5 cdb10 $cdb10 cgd10 $cgd10] + [extra $options y]}]
    set densities [::chimatch::noisefactor::inductor_noise f $f temperature $kelvin \
        gm7 $gm7 gds7 $gds7 gamma7 [expr {$gamma7 * (1 + $flicker7)}] \
        gm8 $gm8 gds8 $gds8 gamma8 [expr {$gamma8 * (1 + $flicker8)}] \
        gm9 $gm9 gmb9 $gmb9 gds9 $gds9 gamma9 [expr {$gamma9 * (1 + $flicker9)}] \
        gm10 $gm10 gds10 $gds10 gamma10 [expr {$gamma10 * (1 + $flicker10)}] \
        gm11 $gm11 gmb11 $gmb11 gds11 $gds11 gamma11 [expr {$gamma11 * (1 + $flicker11)}] \
        r5 $r5 r6 $r6 ct $ct cy $cy]
    foreach part {m7 m8 m9 m10 m11 r5 r6} {
        dict set terms inductor_$part [::chimatch::noisefactor::active_inductor \
            density [dict get $densities $part] gm3 $gm3 gm4 $gm4 {*}$common]
    }

    dict set terms r3 [::chimatch::noisefactor::r3 r3 $r3 gm1 $gm1 r1 $r1 gds1 $gds1 gm2 $gm2 \
        gmb2 $gmb2 gds2 $gds2 {*}$common temperature $kelvin]
    dict set terms sink [::chimatch::noisefactor::input_sink gamma12 [expr {$gamma12 * (1 + $flicker12)}] \
        gm12 $gm12 gmb12 $gmb12 r12 $r12 rs $rs temperature $kelvin]

    # node capacitance at d2 as the gain equations take it
    set follower [expr {$gm6 / ($gm6 + $gmb6 + $gds6 + $gds5 + 1.0 / $rl)}]
    set cd2 [expr {$cdb2 + $cgd2 + $cgd6 + $cgb6 + $cgs6 * (1 - $follower) + [extra $options d2]}]
    dict set terms output [::chimatch::noisefactor::output_stage f $f \
        gamma5 [expr {$gamma5 * (1 + $flicker5)}] gm5 $gm5 gamma6 [expr {$gamma6 * (1 + $flicker6)}] gm6 $gm6 \
        rl $rl r3 $r3 cd2 $cd2 gm1 $gm1 r1 $r1 gds1 $gds1 gm2 $gm2 gmb2 $gmb2 gds2 $gds2 \
        {*}$common temperature $kelvin]

    # the pair's gate resistors, and R7, whose noise reaches M1's gate
    set bias 0.0
    foreach {resistor capacitor device gm} [list r4 $c3 3 $gm3 r8 $c4 4 $gm4] {
        set gate [expr {[set cgs$device] + [set cgb$device] + [set cgd$device]}]
        set bias [expr {$bias + [::chimatch::noisefactor::bias_resistor f $f r [set $resistor] \
            c $capacitor cgate $gate gm $gm gm3 $gm3 gm4 $gm4 {*}$common temperature $kelvin]}]
    }
    dict set terms bias_pair $bias

    # M1 and M2 reach in and are cancelled to the mismatch delta
    set arguments [list gm1 $gm1 r1 $r1 gds1 $gds1 gm2 $gm2 rs $rs temperature $kelvin]
    set unc [::chimatch::noisefactor::uncancelled gamma1 [expr {$gamma1 * (1 + $flicker1)}] \
        gamma2 [expr {$gamma2 * (1 + $flicker2)}] {*}$arguments]
    dict set terms residual [::chimatch::noisefactor::residual uncancelled $unc delta $delta]

    # R7 drives g1 through the source side of C1, as channel noise of M1 would
    set zg1 [expr {1.0 / (1.0 / $r7 + $gin + 1.0 / $rs)}]
    set gamma_r7 [expr {$gm1 * $zg1 * $zg1 / $r7}]
    set with_r7 [::chimatch::noisefactor::uncancelled gamma1 $gamma_r7 gamma2 0.0 {*}$arguments]
    set without [::chimatch::noisefactor::uncancelled gamma1 0.0 gamma2 0.0 {*}$arguments]
    dict set terms bias_r7 [::chimatch::noisefactor::residual uncancelled [expr {$with_r7 - $without}] delta $delta]

    set factor [::chimatch::noisefactor::factor {*}[dict values [dict remove $terms source]]]
    return [dict create terms $terms factor $factor nf [::chimatch::noisefactor::figure factor $factor] \
        gin $gin delta $delta]
}

# small-signal figures of the block from the DC prediction
proc ::chimatch::response::block {prediction args} {
    variable points
    variable noise_points
    if {[dict exists $args netlist]} {
        lassign [with_wiring $prediction [dict get $args netlist]] prediction extra
        set args [dict merge [dict remove $args netlist] [dict create extra $extra]]
    }
    set options [options $args]
    set values [values $prediction]
    set noise [::chimatch::lookup::noise [dict get $prediction corner] [dict get $options tables]]
    set result [dict create corner [dict get $prediction corner] idd [dict get $prediction idd]]
    foreach f $points {
        set sp [sparameters $values $f $options]
        dict set result zin $f [dict get $sp zin]
        dict set result s11 $f [db [dict get $sp s11]]
        dict set result s21 $f [db [dict get $sp s21]]
    }
    foreach f $noise_points {
        set terms [noise_terms $prediction $values $noise $f $options]
        dict set result nf $f [dict get $terms nf]
        dict set result noise $f $terms
    }
    set products [intermod $prediction {*}[dict remove $args tables]]
    if {[dict exists $args extra]} {
        dict set result extra [dict get $args extra]
    }
    dict set result iip3 [dict get $products iip3]
    dict set result products $products
    return $result
}

proc ::chimatch::response::dbm {z} {
    variable rl
    set magnitude [mod $z]
    if {$magnitude == 0} {
        return -Inf
    }
    return [expr {10 * log10($magnitude ** 2 / (2 * $rl) / 1e-3)}]
}

proc ::chimatch::response::degrees {z} {
    return [expr {[arg $z] * 180 / acos(-1)}]
}

# report of the small-signal figures, the noise terms and the distortion budget
proc ::chimatch::response::report {result} {
    variable points
    variable noise_points
    set lines [list "small-signal prediction, corner [dict get $result corner], 50 ohm ports behind the package"]
    lappend lines [format "%-8s %16s %9s %9s" GHz "Zin ohm" "S11 dB" "S21 dB"]
    foreach f $points {
        lassign [dict get $result zin $f] re im
        lappend lines [format "%-8.1f %7.1f %+7.1fj %9.2f %9.2f" [expr {$f / 1e9}] $re $im \
            [dict get $result s11 $f] [dict get $result s21 $f]]
    }

    set names [dict keys [dict get $result noise [lindex $noise_points 0] terms]]
    lappend lines "" "noise factor terms (share of the source's noise)"
    lappend lines [format "%-16s %s" term [join [lmap f $noise_points {format %9s [format "%.1f GHz" [expr {$f / 1e9}]]}] ""]]
    foreach name $names {
        lappend lines [format "%-16s %s" $name [join [lmap f $noise_points {
            format %9.4f [dict get $result noise $f terms $name]}] ""]]
    }
    lappend lines [format "%-16s %s" "NF dB" [join [lmap f $noise_points {format %9.2f [dict get $result nf $f]}] ""]]

    set products [dict get $result products]
    lappend lines "" [format "two-tone at %.0f dBm per tone: IM3 at out by device (dBm into 50 ohm)" \
        [dict get $products level_dbm]]
    lappend lines [format "%-6s %9s %9s %9s %9s" device own mixing sum degrees]
    dict for {name part} [dict get $products devices] {
        set sum [add [dict get $part own] [dict get $part mixing]]
        lappend lines [format "%-6s %9.1f %9.1f %9.1f %9.1f" $name [dbm [dict get $part own]] \
            [dbm [dict get $part mixing]] [dbm $sum] [degrees $sum]]
    }
    dict for {path sum} [dict get $products paths] {
        lappend lines [format "%-6s %29.1f %9.1f" "$path path" [dbm $sum] [degrees $sum]]
    }
    lappend lines [format "%-6s %29.1f %9.1f" total [dbm [dict get $products im3]] [degrees [dict get $products im3]]]
    foreach {key label} {d3 d3 d2 d2 in in} {
        lappend lines [format "second-order tones at %s: %.1f dBV at the tone difference, %.1f dBV at twice the tone" \
            $label [expr {20 * log10(max(1e-30, [mod [dict get $products ${key}_difference]]))}] \
            [expr {20 * log10(max(1e-30, [mod [dict get $products ${key}_double]]))}]]
    }
    lappend lines [format "fundamental at out %.1f dBm, IIP3 %.2f dBm" [dbm [dict get $products fundamental]] \
        [dict get $result iip3]]
    lappend lines [format "supply current %.3f mA" [expr {[dict get $result idd] * 1e3}]]
    return [join $lines \n]
}

# wiring capacitance of the block's signal nets in an extracted netlist as
# {nets {net farads} coupling {capacitor farads}}; a wire between in and a gate
# behind its coupling capacitor adds to that capacitor, and any other counts
# whole, as if its far end were at AC ground
proc ::chimatch::response::wiring {netlist} {
    variable wired
    set sums [dict create]
    foreach net [dict values $wired] {
        dict set sums $net 0.0
    }
    set coupling [dict create C1 0.0 C3 0.0 C4 0.0]
    set gates {g1 C1 g3 C3 g4 C4}
    set inside 0
    set found 0
    set number 0
    foreach line [split [::chimatch::read_text $netlist] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "chimatch_lna"}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "c"} continue
        if {[llength $words] != 4} {
            ::chimatch::fail "$netlist line $number: cannot read the capacitor '$line'"
        }
        lassign $words name a b value
        foreach end {a b} {
            if {[dict exists $wired [set $end]]} {
                set $end [dict get $wired [set $end]]
            }
        }
        set farads [::chimatch::response::farads $value]
        if {$farads eq ""} {
            ::chimatch::fail "$netlist line $number: cannot read the capacitance '$value'"
        }
        incr found
        set pair [lsort [list $a $b]]
        if {[lindex $pair 1] eq "in" && [dict exists $gates [lindex $pair 0]]} {
            dict set coupling [dict get $gates [lindex $pair 0]] \
                [expr {[dict get $coupling [dict get $gates [lindex $pair 0]]] + $farads}]
            continue
        }
        foreach net [list $a $b] {
            if {[dict exists $sums $net] && $a ne $b} {
                dict set sums $net [expr {[dict get $sums $net] + $farads}]
            }
        }
    }
    if {$found == 0} {
        ::chimatch::fail "$netlist holds no wiring capacitor in chimatch_lna"
    }
    return [dict create nets $sums coupling $coupling]
}

# a SPICE number with an optional scale suffix
proc ::chimatch::response::farads {value} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)f?$} $value -> number suffix]
            || ![string is double -strict $number]} {
        return ""
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# the prediction with an extracted netlist's wiring: the coupling capacitors
# grow by the wires beside them, and the node capacitances go to the extra option
proc ::chimatch::response::with_wiring {prediction netlist} {
    set wiring [wiring $netlist]
    dict for {name farads} [dict get $wiring coupling] {
        if {![dict exists $prediction capacitors $name]} {
            ::chimatch::fail "response: the prediction has no capacitor $name"
        }
        dict set prediction capacitors $name [expr {[dict get $prediction capacitors $name] + $farads}]
    }
    return [list $prediction [dict get $wiring nets]]
}
