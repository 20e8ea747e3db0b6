source [file join [file dirname [file normalize [info script]]] common.tcl]
package require math::complexnumbers
namespace import ::math::complexnumbers::complex ::math::complexnumbers::mod ::math::complexnumbers::conj

proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

proc complex_close {value expected {tolerance 1e-6}} {
    lassign $value ar ai
    lassign $expected br bi
    set scale [expr {max(hypot($br, $bi), 1e-30)}]
    expr {hypot($ar - $br, $ai - $bi) <= $tolerance * $scale}
}

proc cx {re {im 0.0}} {
    complex [expr {double($re)}] [expr {double($im)}]
}

set prediction [chimatch::predict::block tt_27]
set values [chimatch::response::values $prediction]
proc value {name} {
    dict get $::values $name
}

# complex solve
test response-solve-1 {a 2x2 complex system against Cramer's rule} -body {
    set a [cx 1 1]; set b [cx 2]; set c [cx 3]; set d [cx 4 -1]
    set e [cx 1]; set f [cx 0 1]
    set det [chimatch::response::sub [chimatch::response::mul $a $d] [chimatch::response::mul $b $c]]
    set x [chimatch::response::div [chimatch::response::sub [chimatch::response::mul $e $d] [chimatch::response::mul $b $f]] $det det]
    set y [chimatch::response::div [chimatch::response::sub [chimatch::response::mul $a $f] [chimatch::response::mul $c $e]] $det det]
    lassign [chimatch::response::solve [list [list $a $b] [list $c $d]] [list $e $f] case] sx sy
    list [complex_close $sx $x] [complex_close $sy $y]
} -result {1 1}

test response-solve-2 {a zero in the first pivot is swapped away} -body {
    lassign [chimatch::response::solve [list [list [cx 0] [cx 2]] [list [cx 3] [cx 1]]] [list [cx 4] [cx 5]] case] x y
    list [complex_close $x [cx 1]] [complex_close $y [cx 2]]
} -result {1 1}

test response-solve-3 {a singular system fails} -body {
    chimatch::response::solve [list [list [cx 1] [cx 2]] [list [cx 2] [cx 4]]] [list [cx 1] [cx 1]] "the case"
} -returnCodes error -match glob -result {*the case are singular*}

# forms of the drain current
set square {uu 2.0 uw 0.0 ww 0.0 uuu 6.0 uuw 0.0 uww 0.0 www 0.0}
test response-form-1 {with uu alone B(x, x) is uu/2 x^2 for a complex x} -body {
    set x [cx 0.3 -0.4]
    complex_close [chimatch::response::bilinear $square [list $x [cx 0]] [list $x [cx 0]]] \
        [chimatch::response::mul $x $x]
} -result 1

test response-form-2 {the cross term of B is uw (pu qw + pw qu) / 2} -body {
    set taylor {uu 0.0 uw 1.0 ww 0.0 uuu 0.0 uuw 0.0 uww 0.0 www 0.0}
    set value [chimatch::response::bilinear $taylor [list [cx 2] [cx 3]] [list [cx 5] [cx 7]]]
    complex_close $value [cx [expr {0.5 * (2 * 7 + 3 * 5)}]]
} -result 1

test response-form-3 {with uuu alone C(x, x, x) is uuu/6 x^3} -body {
    set x [cx 0.2 0.1]
    complex_close [chimatch::response::trilinear $square [list $x [cx 0]] [list $x [cx 0]] [list $x [cx 0]]] \
        [chimatch::response::mul $x $x $x]
} -result 1

test response-form-4 {the uuw term of C counts each place of the drain voltage once} -body {
    set taylor {uu 0.0 uw 0.0 ww 0.0 uuu 0.0 uuw 6.0 uww 0.0 www 0.0}
    set value [chimatch::response::trilinear $taylor [list [cx 2] [cx 3]] [list [cx 5] [cx 7]] [list [cx 11] [cx 13]]]
    complex_close $value [cx [expr {2 * 5 * 13 + 2 * 7 * 11 + 3 * 5 * 11}]]
} -result 1

# the linear block at 1 Hz against the low-frequency gains worked out here
proc low_frequency {} {
    set options [chimatch::response::options {package none}]
    return [chimatch::response::linear $::values 1.0 1.0 {} $options]
}

test response-linear-1 {d3 over in at low frequency is the pair's drive over the d3 conductance} -body {
    dict with values {}
    set cs_gain [chimatch::response::d3_gain_estimate $values]
    set share3 [expr {$c3 / ($c3 + $cgs3 + $cgb3 + (1 + $cs_gain) * $cgd3)}]
    set share4 [expr {$c4 / ($c4 + $cgs4 + $cgb4 + (1 + $cs_gain) * $cgd4)}]
    set degeneration [expr {1 + ($gm9 + $gmb9 + $gds9) * $r5}]
    set ry [expr {1.0 / ($gds10 + 1.0 / ($r6 + 1.0 / ($gm11 + $gds11)))}]
    set port [expr {$gm9 / $degeneration * $gm10 * $ry * $gm8 / ($gm7 + $gds7 + $gds8)}]
    set expected [expr {-($gm3 * $share3 + $gm4 * $share4) / ($gds3 + $gds4 + $gds9 / $degeneration + $port)}]
    set nodes [low_frequency]
    set ratio [chimatch::response::div [dict get $nodes d3] [dict get $nodes in] in]
    list [close_to [lindex $ratio 0] $expected 1e-5] [expr {abs([lindex $ratio 1]) < 1e-6}]
} -result {1 1}

test response-linear-2 {out at low frequency is gm6 v(d2) - gm5 v(d3) over the out conductance} -body {
    dict with values {}
    set nodes [low_frequency]
    set expected [expr {($gm6 * [lindex [dict get $nodes d2] 0] - $gm5 * [lindex [dict get $nodes d3] 0])
        / ($gm6 + $gmb6 + $gds6 + $gds5 + 1.0 / 50)}]
    close_to [lindex [dict get $nodes out] 0] $expected 1e-5
} -result 1

test response-linear-3 {Zin at low frequency agrees with the matching equation's input impedance} -body {
    dict with values {}
    set options [chimatch::response::options {package open}]
    set zin [dict get [chimatch::response::linear $values 1.0 0.0 [dict create in [cx 1]] $options] in]
    set gate1 [expr {$cgs1 + $cgb1}]
    set expected [chimatch::match::input_impedance frequency 1.0 gm1 $gm1 gds1 $gds1 r1 $r1 c1 $c1 \
        cgs1 $gate1 cgd1 $cgd1 gm2 $gm2 gmb2 $gmb2 gds2 $gds2 cgs2 $cgs2 cgd2 $cgd2 cg2 0 r3 $r3 cd2 0 \
        gm12 $gm12 gmb12 $gmb12 gds12 $gds12 r12 $r12 c3 $c3 cgs3 $cgs3 cgd3 $cgd3 c4 $c4 cgs4 $cgs4 \
        cgd4 $cgd4 cs_gain 0 csb2 $csb2 cd12 $cdb12]
    close_to [lindex $zin 0] [lindex $expected 0] 1e-4
} -result 1

test response-linear-4 {the source divides the EMF between 50 ohm and Zin} -body {
    set options [chimatch::response::options {package open}]
    set zin [dict get [chimatch::response::linear $values 1.0 0.0 [dict create in [cx 1]] $options] in]
    set nodes [low_frequency]
    close_to [lindex [dict get $nodes in] 0] [expr {[lindex $zin 0] / ([lindex $zin 0] + 50)}] 1e-5
} -result 1

test response-linear-5 {holding d2 at AC ground leaves no signal on d2} -body {
    set nodes [chimatch::response::linear $values 6e8 1.0 {} [chimatch::response::options {package none paths cs}]]
    mod [dict get $nodes d2]
} -result 0.0

test response-linear-6 {returning the pair's capacitors leaves no drive at d3} -body {
    set nodes [chimatch::response::linear $values 6e8 1.0 {} [chimatch::response::options {package none paths cg}]]
    list [mod [dict get $nodes g3]] [mod [dict get $nodes d3]]
} -result {0.0 0.0}

test response-linear-7 {a current at an unknown node fails} -body {
    chimatch::response::linear $values 6e8 1.0 [dict create g7 [cx 1]] [chimatch::response::options {}]
} -returnCodes error -match glob -result {*no node g7*}

# S-parameters
test response-sp-1 {S11 is (Zin - 50)/(Zin + 50) and S21 twice v(out) without the package} -body {
    set sp [chimatch::response::sparameters $values 6e8 [chimatch::response::options {package none}]]
    set zin [dict get $sp zin]
    set s11 [chimatch::response::div [chimatch::response::sub $zin [cx 50]] \
        [::math::complexnumbers::+ $zin [cx 50]] sum]
    set out [dict get [chimatch::response::linear $values 6e8 1.0 {} [chimatch::response::options {package none}]] out]
    list [complex_close [dict get $sp s11] $s11] [complex_close [dict get $sp s21] [chimatch::response::scale 2 $out]]
} -result {1 1}

test response-sp-2 {the package puts the bond wire in series with Zin beside the pad} -body {
    set f 1.2e9
    set sp [chimatch::response::sparameters $values $f [chimatch::response::options {package bench}]]
    lassign [dict get $sp zin] re im
    set omega [expr {2 * acos(-1) * $f}]
    # Zin beside 150 fF, worked out in real arithmetic
    set g [expr {$re / ($re * $re + $im * $im)}]
    set b [expr {-$im / ($re * $re + $im * $im) + $omega * 150e-15}]
    set die_re [expr {$g / ($g * $g + $b * $b)}]
    set die_im [expr {-$b / ($g * $g + $b * $b)}]
    complex_close [dict get $sp zboard] [cx [expr {$die_re + 0.1}] [expr {$die_im + $omega * 1e-9}]]
} -result 1

test response-sp-3 {at 0.1 GHz the package changes S21 by less than 0.1 dB} -body {
    set with [chimatch::response::db [dict get [chimatch::response::sparameters $values 1e8 \
        [chimatch::response::options {package bench}]] s21]]
    set without [chimatch::response::db [dict get [chimatch::response::sparameters $values 1e8 \
        [chimatch::response::options {package none}]] s21]]
    expr {abs($with - $without) < 0.1}
} -result 1

test response-sp-4 {more capacitance on d3 lowers S21 at 1.2 GHz} -body {
    set base [chimatch::response::db [dict get [chimatch::response::sparameters $values 1.2e9 \
        [chimatch::response::options {}]] s21]]
    set loaded [chimatch::response::db [dict get [chimatch::response::sparameters $values 1.2e9 \
        [chimatch::response::options {extra {d3 200e-15}}]] s21]]
    expr {$loaded < $base - 0.1}
} -result 1

# wiring on the gate of M4
test response-g4-1 {a wire on g4 adds to M4's gate, so the share of in at g4 is C4 / (C4 + gate + wire)} -body {
    dict with values {}
    set wire 1e-12
    set gate4 [expr {$cgs4 + $cgb4 + (1 + [chimatch::response::d3_gain_estimate $values]) * $cgd4}]
    set nodes [chimatch::response::linear $values 1.2e9 1.0 {} \
        [chimatch::response::options [list package none extra [list g4 $wire]]]]
    set share [chimatch::response::div [dict get $nodes g4] [dict get $nodes in] in]
    list [close_to [lindex $share 0] [expr {$c4 / ($c4 + $gate4 + $wire)}] 1e-9] [expr {abs([lindex $share 1]) < 1e-9}]
} -result {1 1}

test response-g4-2 {1 pF on g4 lowers S21 at 1.2 GHz by 0.1 to 1 dB} -body {
    # about 9 % less swing on M4, which gives half of the CS path's drive
    set base [chimatch::response::db [dict get [chimatch::response::sparameters $values 1.2e9 \
        [chimatch::response::options {}]] s21]]
    set loaded [chimatch::response::db [dict get [chimatch::response::sparameters $values 1.2e9 \
        [chimatch::response::options {extra {g4 1e-12}}]] s21]]
    set drop [expr {$base - $loaded}]
    expr {$drop >= 0.1 && $drop <= 1.0 ? "ok" : [format "%+.3f dB" $drop]}
} -result ok

# options
foreach {name arguments message} {
    1 {speed 1} {*unknown option speed*}
    2 {paths cascode} {*paths must be both, cs or cg*}
    3 {package wire} {*package must be bench, none or open*}
    4 {extra {s12 1e-15}} {*extra capacitance on s12; only in, g1*}
    5 {extra {d3 -1e-15}} {*not a number of at least 0*}
    6 {extra {d3 1fF}} {*not a number of at least 0*}
} {
    test response-options-$name "option '$arguments' fails" -body {
        chimatch::response::options $arguments
    } -returnCodes error -match glob -result $message
}

test response-options-7 {a level that is not a number fails} -body {
    chimatch::response::intermod $prediction level_dbm -40dBm
} -returnCodes error -match glob -result {*level_dbm must be a number*}

# distortion, each device's products worked out here with only that device nonlinear
proc only {name taylor} {
    set result $::values
    foreach key [dict keys $result taylor*] {
        dict set result $key {uu 0.0 uw 0.0 ww 0.0 uuu 0.0 uuw 0.0 uww 0.0 www 0.0}
    }
    dict set result taylor[string tolower [string range $name 1 end]] $taylor
    return $result
}

proc with_values {values script} {
    # intermod reads the values from the prediction, so the test patches the one procedure
    rename ::chimatch::response::values ::chimatch::response::values_saved
    proc ::chimatch::response::values {prediction} [list return $values]
    try {
        uplevel 1 $script
    } finally {
        rename ::chimatch::response::values {}
        rename ::chimatch::response::values_saved ::chimatch::response::values
    }
}

proc yout {f} {
    dict with ::values {}
    set omega [expr {2 * acos(-1) * $f}]
    cx [expr {$gm6 + $gmb6 + $gds6 + $gds5 + 1.0 / 50}] [expr {$omega * ($cdb5 + $csb6 + $cgd5 + $cgs6)}]
}

set emf [expr {sqrt(8 * 50 * 1e-3 * 10 ** (-40 / 10.0))}]
set options [chimatch::response::options {package none}]

test response-im3-1 {M5's own third-order term reaches out as -3/4 uuu/6 V1^2 V2* / Y(out)} -body {
    set only5 [only M5 {uu 0.0 uw 0.0 ww 0.0 uuu 0.6 uuw 0.0 uww 0.0 www 0.0}]
    with_values $only5 {
        set products [chimatch::response::intermod $prediction package none]
    }
    set v1 [dict get [chimatch::response::linear $only5 1.0e9 $emf {} $options] d3]
    set v2 [dict get [chimatch::response::linear $only5 1.01e9 $emf {} $options] d3]
    set current [chimatch::response::scale [expr {-0.75 * 0.6 / 6}] [chimatch::response::mul $v1 $v1 [conj $v2]]]
    complex_close [dict get $products im3] [chimatch::response::div $current [yout 0.99e9] out] 1e-9
} -result 1

test response-im3-2 {M6's second-order term mixes with the second-order tones it leaves at out} -body {
    set k2 0.04
    set only6 [only M6 [list uu [expr {2 * $k2}] uw 0.0 ww 0.0 uuu 0.0 uuw 0.0 uww 0.0 www 0.0]]
    with_values $only6 {
        set products [chimatch::response::intermod $prediction package none]
    }
    set first [chimatch::response::linear $only6 1.0e9 $emf {} $options]
    set second [chimatch::response::linear $only6 1.01e9 $emf {} $options]
    set u1 [chimatch::response::sub [dict get $first d2] [dict get $first out]]
    set u2 [chimatch::response::sub [dict get $second d2] [dict get $second out]]
    # the follower's products enter out, and its gate-source voltage falls by what out rises
    set low [chimatch::response::scale -1 [chimatch::response::div \
        [chimatch::response::scale $k2 [chimatch::response::mul $u2 [conj $u1]]] [yout 1e7] out]]
    set high [chimatch::response::scale -1 [chimatch::response::div \
        [chimatch::response::scale [expr {$k2 / 2}] [chimatch::response::mul $u1 $u1]] [yout 2e9] out]]
    set mixing [chimatch::response::scale $k2 [::math::complexnumbers::+ \
        [chimatch::response::mul $u1 [conj $low]] [chimatch::response::mul $high [conj $u2]]]]
    complex_close [dict get $products im3] [chimatch::response::div $mixing [yout 0.99e9] out] 1e-9
} -result 1

test response-im3-3 {IM3 grows 30 dB for 10 dB more per tone, so IIP3 stays} -body {
    set low [chimatch::response::intermod $prediction package none level_dbm -40]
    set high [chimatch::response::intermod $prediction package none level_dbm -30]
    set rise [expr {20 * log10([mod [dict get $high im3]] / [mod [dict get $low im3]])}]
    list [close_to $rise 30.0 1e-9] [close_to [dict get $high iip3] [dict get $low iip3] 1e-9]
} -result {1 1}

test response-im3-4 {the device parts add up to the total at out} -body {
    set products [chimatch::response::intermod $prediction package none]
    set sum [cx 0]
    dict for {name part} [dict get $products devices] {
        set sum [::math::complexnumbers::+ $sum [::math::complexnumbers::+ [dict get $part own] [dict get $part mixing]]]
    }
    set paths [::math::complexnumbers::+ [dict get $products paths cg] [dict get $products paths cs]]
    list [complex_close $sum [dict get $products im3] 1e-9] [complex_close $paths [dict get $products im3] 1e-9]
} -result {1 1}

test response-im3-5 {IIP3 is the level plus half the ratio of fundamental to IM3 in dB} -body {
    set products [chimatch::response::intermod $prediction package none]
    set expected [expr {-40 + 10 * log10([mod [dict get $products fundamental]] / [mod [dict get $products im3]])}]
    close_to [dict get $products iip3] $expected 1e-9
} -result 1

# wiring of an extracted netlist
test response-wiring-1 {wires to in, d2, d3 and out are summed, and in's wires to a gate go to its capacitor} -body {
    set wiring [chimatch::response::wiring [file join $cases wiring_small.spice]]
    list [lmap net {in d2 d3 out x g3} {format "%s %.3g" $net [dict get $wiring nets $net]}] \
        [format %.3g [dict get $wiring coupling C3]]
} -result {{{in 4e-14} {d2 1e-15} {d3 4.5e-15} {out 2.5e-13} {x 0} {g3 0}} 2e-13}

test response-wiring-2 {a capacitor that cannot be read fails} -body {
    chimatch::response::wiring [file join $cases wiring_garbled.spice]
} -returnCodes error -match glob -result {*line 3: cannot read the capacitance 'one_femto'*}

test response-wiring-3 {a netlist without wiring capacitors fails} -body {
    chimatch::response::wiring [file join $cases wiring_none.spice]
} -returnCodes error -match glob -result {*holds no wiring capacitor*}

test response-wiring-4 {a missing netlist fails} -body {
    chimatch::response::wiring [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*is missing*}

test response-wiring-5 {the wiring joins the prediction: capacitors grow and nodes take their share} -body {
    lassign [chimatch::response::with_wiring $prediction [file join $cases wiring_small.spice]] wired extra
    list [format %.3g [expr {[dict get $wired capacitors C3] - [dict get $prediction capacitors C3]}]] \
        [format %.3g [dict get $extra out]]
} -result {2e-13 2.5e-13}

foreach {value expected} {1.5f 1.5e-15 2e-15 2e-15 3p 3e-12 0.25P 2.5e-13 4 4.0 abc {}} {
    test response-farads-$value "the SPICE number $value reads as '$expected'" -body {
        set read [chimatch::response::farads $value]
        expr {$expected eq {} ? $read : [close_to $read $expected 1e-12]}
    } -result [expr {$expected eq {} ? {} : 1}]
}

# the supply bond wires, which the prediction leaves out, against a run without them
set supply_folder [scratch response-supply]
set supply_runs {}
set supply_error {}
if {[catch {
    set deck [read_file [file join $cases response_supply.sp]]
    foreach {name inductance resistance} {package 0.5n 0.05 ideal 1f 1e-6} {
        set copy [file join $supply_folder supply_$name.sp]
        set handle [open $copy w]
        puts $handle [string map [list ".param lsupply=0.5n" ".param lsupply=$inductance" \
            ".param rsupply=0.05" ".param rsupply=$resistance"] $deck]
        close $handle
        set run [chimatch::sim::run $copy [file join $root build netlist chimatch_lna.spice] tt_27 \
            [file join $supply_folder run_$name]]
        set figures [dict get $run figures]
        foreach figure {zboard_re_1200 zboard_im_1200} {
            if {![dict exists $figures $figure]} {
                error "the $name run printed no $figure"
            }
        }
        dict set supply_runs $name [cx [dict get $figures zboard_re_1200] [dict get $figures zboard_im_1200]]
    }
} message]} {
    set supply_error $message
}

proc s11_db {z} {
    chimatch::response::db [chimatch::response::div [chimatch::response::sub $z [cx 50]] \
        [::math::complexnumbers::+ $z [cx 50]] sum]
}

if {$supply_error eq {}} {
    set predicted_board [dict get [chimatch::response::sparameters $values 1.2e9 [chimatch::response::options {}]] zboard]
    puts [format "board impedance at 1.2 GHz: predicted %.1f%+.1fj ohm (S11 %.2f dB), simulated %.1f%+.1fj ohm (S11 %.2f dB) with the supply bond wires and %.1f%+.1fj ohm (S11 %.2f dB) without" \
        {*}$predicted_board [s11_db $predicted_board] {*}[dict get $supply_runs package] \
        [s11_db [dict get $supply_runs package]] {*}[dict get $supply_runs ideal] [s11_db [dict get $supply_runs ideal]]]
}

test response-supply-1 {without supply bond wires the predicted S11 at 1.2 GHz is within 3 dB of the run} -body {
    if {$supply_error ne {}} {
        error "the supply runs did not run: $supply_error"
    }
    set difference [expr {[s11_db $predicted_board] - [s11_db [dict get $supply_runs ideal]]}]
    expr {abs($difference) <= 3.0 ? "ok" : [format "%+.2f dB" $difference]}
} -result ok

# noise factor terms
set noise [chimatch::lookup::noise tt_27]
set kelvin [expr {273.15 + 27}]

test response-noise-1 {the noise factor is one plus every term, and NF its decibels} -body {
    set result [chimatch::response::noise_terms $prediction $values $noise 6e8 [chimatch::response::options {}]]
    set sum 0.0
    dict for {name term} [dict get $result terms] {
        set sum [expr {$sum + $term}]
    }
    list [close_to [dict get $result factor] $sum 1e-12] \
        [close_to [dict get $result nf] [expr {10 * log10($sum)}] 1e-12]
} -result {1 1}

test response-noise-2 {M8's term is its density at the port over the pair's gm, worked out here} -body {
    set result [chimatch::response::noise_terms $prediction $values $noise 6e8 [chimatch::response::options {}]]
    dict with values {}
    set entry [chimatch::response::gamma $noise $prediction M8 6e8]
    set gamma [expr {[dict get $entry gamma] * (1 + [dict get $entry flicker])}]
    # M8's drain noise reaches the port through x, M10, y and the degenerated M9
    set omega [expr {2 * acos(-1) * 6e8}]
    set ct [expr {$cx + $cgs7 + $cgb7 + $cdb7 + $cdb8 + $cgs10 + $cgb10 + $cgd10}]
    set ry [expr {1.0 / ($gds10 + 1.0 / ($r6 + 1.0 / ($gm11 + $gds11)))}]
    set cy [chimatch::inductor::node_y_capacitance cgs9 $cgs9 cgb9 $cgb9 cgd9 $cgd9 gm9 $gm9 gmb9 $gmb9 \
        gds9 $gds9 r5 $r5 cdb10 $cdb10 cgd10 $cgd10]
    set gx2 [expr {($gm7 + $gds7 + $gds8) ** 2 + ($omega * $ct) ** 2}]
    set gy2 [expr {(1.0 / $ry) ** 2 + ($omega * $cy) ** 2}]
    set gm9_effective [expr {$gm9 / (1 + ($gm9 + $gmb9 + $gds9) * $r5)}]
    set density [expr {4 * 1.380649e-23 * $kelvin * $gamma * $gm8 * $gm10 ** 2 * $gm9_effective ** 2 / ($gx2 * $gy2)}]
    set expected [chimatch::noisefactor::active_inductor density $density gm3 $gm3 gm4 $gm4 rs 50 \
        gin [dict get $result gin] delta [dict get $result delta]]
    close_to [dict get $result terms inductor_m8] $expected 1e-9
} -result 1

test response-noise-3 {a device beyond the noise table's gm/ID fails} -body {
    set wide $prediction
    dict set wide transistors M2 id [expr {[dict get $prediction transistors M2 gm] / 60.0}]
    chimatch::response::noise_terms $wide $values $noise 6e8 [chimatch::response::options {}]
} -returnCodes error -match glob -result {*gm/ID 60* is outside the table*}

test response-noise-4 {a missing noise table fails} -body {
    chimatch::response::block $prediction tables [scratch response-no-noise]
} -returnCodes error -match glob -result {no noise table for corner tt_27 (*response-no-noise*noise_tt_27.tsv); run chimatch tables}

# capacitor table
proc capacitor_table {name} {
    chimatch::lookup::capacitors tt_27 [file join $::cases capacitors $name]
}

test response-capacitor-1 {a size inside the grid is the bilinear mix of its four corners, worked out here} -body {
    set u [expr {(10 - 2) / 23.0}]
    set v [expr {(5 - 2) / 23.0}]
    set expected [expr {(1 - $u) * (1 - $v) * 1e-14 + (1 - $u) * $v * 1.1e-13 + $u * (1 - $v) * 1.1e-13 + $u * $v * 1.3e-12}]
    close_to [chimatch::lookup::capacitance [capacitor_table good] cap_mim_m3_1 10 5] $expected 1e-12
} -result 1

test response-capacitor-2 {the grid's corners read back, in either order of width and length} -body {
    set table [capacitor_table good]
    list [chimatch::lookup::capacitance $table cap_mim_m3_1 2 25] [chimatch::lookup::capacitance $table cap_mim_m3_1 25 2] \
        [chimatch::lookup::capacitance $table cap_mim_m3_1 25 25]
} -result {1.1e-13 1.1e-13 1.3e-12}

test response-capacitor-3 {a side just past the grid fails} -body {
    chimatch::lookup::capacitance [capacitor_table good] cap_mim_m3_1 25.01 5
} -returnCodes error -match glob -result {*width of cap_mim_m3_1 25.01 um is outside the table*}

test response-capacitor-4 {a side just below the grid fails} -body {
    chimatch::lookup::capacitance [capacitor_table good] cap_mim_m3_1 5 1.99
} -returnCodes error -match glob -result {*length of cap_mim_m3_1 1.99 um is outside the table*}

test response-capacitor-5 {a row that cannot be read fails with its line} -body {
    capacitor_table garbled
} -returnCodes error -match glob -result {*line 4: cannot read*}

test response-capacitor-6 {a table with another header fails} -body {
    capacitor_table header
} -returnCodes error -match glob -result {*does not start with the capacitor table header*}

test response-capacitor-7 {a missing table fails} -body {
    capacitor_table none
} -returnCodes error -match glob -result {no capacitor table for corner tt_27*}

test response-capacitor-8 {a model the table lacks fails} -body {
    chimatch::lookup::capacitance [capacitor_table good] cap_mim_m3_2 5 5
} -returnCodes error -match glob -result {*has no cap_mim_m3_2*}

cleanupTests
