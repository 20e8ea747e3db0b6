source [file join [file dirname [file normalize [info script]]] common.tcl]

proc close_to {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# low-frequency conductance
test match-conductance-1 {gm2(1 + gm1 R1) + gmb2} -body {
    set conductance [chimatch::match::input_conductance gm1 2e-3 r1 750 gm2 5e-3 gmb2 4e-4]
    close_to $conductance [expr {5e-3 * 2.5 + 4e-4}]
} -result 1

test match-conductance-2 {a negative gm2 fails} -body {
    chimatch::match::input_conductance gm1 2e-3 r1 750 gm2 -1e-12 gmb2 4e-4
} -returnCodes error -errorCode CHIMATCH -result {input_conductance: gm2 must not be negative (-1e-12)}

test match-conductance-3 {a zero gm2 leaves gmb2} -body {
    chimatch::match::input_conductance gm1 2e-3 r1 750 gm2 0 gmb2 4e-4
} -result 0.0004

test match-conductance-4 {a negative R1 fails} -body {
    chimatch::match::input_conductance gm1 2e-3 r1 -1e-9 gm2 5e-3 gmb2 4e-4
} -returnCodes error -errorCode CHIMATCH -result {input_conductance: r1 must not be negative (-1e-9)}

test match-conductance-5 {a zero R1 removes the boost} -body {
    close_to [chimatch::match::input_conductance gm1 2e-3 r1 0 gm2 5e-3 gmb2 4e-4] 5.4e-3
} -result 1

test match-conductance-6 {a missing gmb2 fails} -body {
    chimatch::match::input_conductance gm1 2e-3 r1 750 gm2 5e-3
} -returnCodes error -errorCode CHIMATCH -result {input_conductance: gmb2 is missing}

test match-conductance-7 {a gm1 that is not a number fails} -body {
    chimatch::match::input_conductance gm1 2mS r1 750 gm2 5e-3 gmb2 4e-4
} -returnCodes error -errorCode CHIMATCH -result {input_conductance: gm1 is not a number (2mS)}

test match-conductance-8 {an odd argument list fails} -body {
    chimatch::match::input_conductance gm1 2e-3 r1
} -returnCodes error -errorCode CHIMATCH -result {input_conductance: arguments must come as name value pairs}

# matched source resistance
test match-resistance-1 {Rs is the inverse of the input conductance} -body {
    set resistance [chimatch::match::matched_resistance gm1 2e-3 r1 750 gm2 5e-3 gmb2 4e-4]
    close_to $resistance [expr {1 / 12.9e-3}]
} -result 1

test match-resistance-2 {a zero input conductance fails} -body {
    chimatch::match::matched_resistance gm1 2e-3 r1 750 gm2 0 gmb2 0
} -returnCodes error -errorCode CHIMATCH -result {matched_resistance: the input conductance is zero}

test match-resistance-3 {the smallest nonzero conductance still gives a resistance} -body {
    close_to [chimatch::match::matched_resistance gm1 0 r1 0 gm2 0 gmb2 1e-12] 1e12
} -result 1

test match-resistance-4 {a missing R1 fails} -body {
    chimatch::match::matched_resistance gm1 2e-3 gm2 5e-3 gmb2 4e-4
} -returnCodes error -errorCode CHIMATCH -result {input_conductance: r1 is missing}

# gm2 for a given source
test match-gm2-1 {gm2 that matches 50 ohm} -body {
    set gm2 [chimatch::match::matching_gm2 rs 50 gm1 2e-3 r1 750 body_ratio 0.08]
    close_to $gm2 [expr {0.02 / 2.58}]
} -result 1

test match-gm2-2 {a zero source resistance fails} -body {
    chimatch::match::matching_gm2 rs 0 gm1 2e-3 r1 750 body_ratio 0.08
} -returnCodes error -errorCode CHIMATCH -result {matching_gm2: rs must be positive (0)}

test match-gm2-3 {a tiny source resistance still gives gm2} -body {
    close_to [chimatch::match::matching_gm2 rs 1e-9 gm1 0 r1 0 body_ratio 0] 1e9
} -result 1

test match-gm2-4 {a negative body ratio fails} -body {
    chimatch::match::matching_gm2 rs 50 gm1 2e-3 r1 750 body_ratio -1e-9
} -returnCodes error -errorCode CHIMATCH -result {matching_gm2: body_ratio must not be negative (-1e-9)}

test match-gm2-5 {a zero body ratio is the reference paper's form} -body {
    close_to [chimatch::match::matching_gm2 rs 50 gm1 2e-3 r1 750 body_ratio 0] [expr {0.02 / 2.5}]
} -result 1

test match-gm2-6 {a missing body ratio fails} -body {
    chimatch::match::matching_gm2 rs 50 gm1 2e-3 r1 750
} -returnCodes error -errorCode CHIMATCH -result {matching_gm2: body_ratio is missing}

test match-gm2-7 {a source resistance that is not a number fails} -body {
    chimatch::match::matching_gm2 rs fifty gm1 2e-3 r1 750 body_ratio 0.08
} -returnCodes error -errorCode CHIMATCH -result {matching_gm2: rs is not a number (fifty)}

# input node capacitance
set capacitances {gm1 2e-3 r1 1000 c1 10e-12 cgs1 10e-15 cgd1 2e-15
    c3 10e-12 cgs3 200e-15 cgd3 30e-15 c4 10e-12 cgs4 150e-15 cgd4 10e-15 cs_gain 4
    csb2 8e-15 cd12 30e-15}

test match-capacitance-1 {gates in series with their coupling capacitors, Miller terms included} -body {
    set gate1 [expr {10e-15 + 3 * 2e-15}]
    set gate3 [expr {200e-15 + 5 * 30e-15}]
    set gate4 [expr {150e-15 + 5 * 10e-15}]
    set expected [expr {8e-15 + 30e-15 + 10e-12 * $gate1 / (10e-12 + $gate1)
        + 10e-12 * $gate3 / (10e-12 + $gate3) + 10e-12 * $gate4 / (10e-12 + $gate4)}]
    close_to [chimatch::match::input_capacitance {*}$capacitances] $expected
} -result 1

test match-capacitance-2 {a zero coupling capacitor fails} -body {
    chimatch::match::input_capacitance {*}[dict replace $capacitances c3 0]
} -returnCodes error -errorCode CHIMATCH -result {input_capacitance: c3 must be positive (0)}

test match-capacitance-3 {a tiny coupling capacitor hides its gate} -body {
    set capacitance [chimatch::match::input_capacitance {*}[dict replace $capacitances c3 1e-18]]
    set gate3 [expr {200e-15 + 5 * 30e-15}]
    set gate3_series [expr {1e-18 * $gate3 / (1e-18 + $gate3)}]
    set others [chimatch::match::input_capacitance {*}[dict replace $capacitances cgs3 0 cgd3 0]]
    close_to $capacitance [expr {$others + $gate3_series}] 1e-6
} -result 1

test match-capacitance-4 {a negative gate capacitance fails} -body {
    chimatch::match::input_capacitance {*}[dict replace $capacitances cgs4 -1e-18]
} -returnCodes error -errorCode CHIMATCH -result {input_capacitance: cgs4 must not be negative (-1e-18)}

test match-capacitance-5 {a zero CS gain leaves Cgd unmultiplied} -body {
    set gate3 [expr {200e-15 + 30e-15}]
    set gate4 [expr {150e-15 + 10e-15}]
    set without [chimatch::match::input_capacitance {*}[dict replace $capacitances cgs3 0 cgd3 0 cgs4 0 cgd4 0]]
    set expected [expr {$without + 10e-12 * $gate3 / (10e-12 + $gate3) + 10e-12 * $gate4 / (10e-12 + $gate4)}]
    close_to [chimatch::match::input_capacitance {*}[dict replace $capacitances cs_gain 0]] $expected
} -result 1

test match-capacitance-6 {a missing csb2 fails} -body {
    chimatch::match::input_capacitance {*}[dict remove $capacitances csb2]
} -returnCodes error -errorCode CHIMATCH -result {input_capacitance: csb2 is missing}

test match-capacitance-7 {a CS gain that is not a number fails} -body {
    chimatch::match::input_capacitance {*}[dict replace $capacitances cs_gain {}]
} -returnCodes error -errorCode CHIMATCH -result {input_capacitance: cs_gain is not a number ()}

# input impedance; omega is 1e9 rad/s, and the terms beyond the reference paper's are zero
set paper [dict merge $capacitances [list frequency [expr {1e9 / (2 * acos(-1))}] \
    cgs1 0 cgd1 0 gds1 0 gm2 5e-3 gmb2 4e-4 gds2 0 cgs2 0 cgd2 0 cg2 0 r3 400 cd2 0 \
    gm12 0 gmb12 0 gds12 0 r12 0]]

proc expected_capacitance {} {
    set gate3 [expr {200e-15 + 5 * 30e-15}]
    set gate4 [expr {150e-15 + 5 * 10e-15}]
    expr {8e-15 + 30e-15 + 10e-12 * $gate3 / (10e-12 + $gate3) + 10e-12 * $gate4 / (10e-12 + $gate4)}
}

test match-zin-1 {the reference paper's form: G = gm2(1 + gm1 R1) + gmb2 beside j omega Cp1} -body {
    lassign [chimatch::match::input_impedance {*}$paper] re im
    set conductance [expr {5e-3 * 3 + 4e-4}]
    set susceptance [expr {1e9 * [expected_capacitance]}]
    set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
    list [close_to $re [expr {$conductance / $magnitude}]] [close_to $im [expr {-$susceptance / $magnitude}]]
} -result {1 1}

test match-zin-2 {Cgs2 adds j omega Cgs2 (1 + A), and loads g2} -body {
    lassign [chimatch::match::input_impedance {*}[dict replace $paper cgs2 1e-13]] re im
    # vg2 = (-gm1 + j omega Cgs2) / (1/R1 + j omega Cgs2) = (-2e-3 + 1e-4 j) / (1e-3 + 1e-4 j)
    set denominator [expr {1e-3 ** 2 + 1e-4 ** 2}]
    set gate_re [expr {(-2e-3 * 1e-3 + 1e-4 * 1e-4) / $denominator}]
    set gate_im [expr {(1e-4 * 1e-3 + 2e-3 * 1e-4) / $denominator}]
    set boost_re [expr {1 - $gate_re}]
    set boost_im [expr {-$gate_im}]
    # (gm2 + j omega Cgs2)(1 + A) + gmb2 + j omega Cp1
    set conductance [expr {5e-3 * $boost_re - 1e-4 * $boost_im + 4e-4}]
    set susceptance [expr {5e-3 * $boost_im + 1e-4 * $boost_re + 1e9 * [expected_capacitance]}]
    set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
    list [close_to $re [expr {$conductance / $magnitude}]] [close_to $im [expr {-$susceptance / $magnitude}]]
} -result {1 1}

test match-zin-3 {at zero frequency gds1, gds2 with R3 and the degenerated sink set the conductance} -body {
    set values [dict replace $paper frequency 0 gds1 1e-4 gds2 4e-4 gm12 6e-3 gmb12 1e-3 gds12 3e-4 r12 250]
    lassign [chimatch::match::input_impedance {*}$values] re im
    set boost [expr {2e-3 / (1e-3 + 1e-4)}]
    set stage [expr {(5e-3 * (1 + $boost) + 4e-4 + 4e-4) / (1 + 4e-4 * 400)}]
    set sink [expr {3e-4 / (1 + (6e-3 + 1e-3 + 3e-4) * 250)}]
    list [close_to $re [expr {1 / ($stage + $sink)}]] [expr {$im == 0}]
} -result {1 1}

test match-zin-4 {capacitance at g2 and at d2 set their poles} -body {
    set values [dict replace $paper gds2 4e-4 cg2 5e-13 cd2 1e-12]
    lassign [chimatch::match::input_impedance {*}$values] re im
    # vg2 = -gm1 / (1/R1 + j omega Cg2) = -2e-3 / (1e-3 + 5e-4 j)
    set denominator [expr {1e-3 ** 2 + 5e-4 ** 2}]
    set gate_re [expr {-2e-3 * 1e-3 / $denominator}]
    set gate_im [expr {2e-3 * 5e-4 / $denominator}]
    # channel term and vd2 = channel / (1/R3 + gds2 + j omega Cd2)
    set channel_re [expr {5e-3 * (1 - $gate_re) + 4e-4 + 4e-4}]
    set channel_im [expr {-5e-3 * $gate_im}]
    set load_re [expr {1 / 400.0 + 4e-4}]
    set load_im 1e-3
    set load [expr {$load_re ** 2 + $load_im ** 2}]
    set drain_re [expr {($channel_re * $load_re + $channel_im * $load_im) / $load}]
    set drain_im [expr {($channel_im * $load_re - $channel_re * $load_im) / $load}]
    set conductance [expr {$channel_re - 4e-4 * $drain_re}]
    set susceptance [expr {$channel_im - 4e-4 * $drain_im + 1e9 * [expected_capacitance]}]
    set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
    list [close_to $re [expr {$conductance / $magnitude}]] [close_to $im [expr {-$susceptance / $magnitude}]]
} -result {1 1}

test match-zin-5 {M1's gate takes its share of in through C1} -body {
    set values [dict replace $paper frequency 0 cgs1 0.4e-12 cgd1 0.2e-12]
    lassign [chimatch::match::input_impedance {*}$values] re im
    close_to $re [expr {1 / (5e-3 * (1 + 2 * 10 / 11.0) + 4e-4)}]
} -result 1

test match-zin-6 {a negative frequency fails} -body {
    chimatch::match::input_impedance {*}[dict replace $paper frequency -1]
} -returnCodes error -errorCode CHIMATCH -result {input_impedance: frequency must not be negative (-1)}

test match-zin-7 {zero frequency gives the real low-frequency impedance} -body {
    lassign [chimatch::match::input_impedance {*}[dict replace $paper frequency 0]] re im
    list [close_to $re [expr {1 / (5e-3 * 3 + 4e-4)}]] [expr {$im == 0}]
} -result {1 1}

test match-zin-8 {a zero R3 fails} -body {
    chimatch::match::input_impedance {*}[dict replace $paper r3 0]
} -returnCodes error -errorCode CHIMATCH -result {input_impedance: r3 must be positive (0)}

test match-zin-9 {a small R3 with gds2 leaves the conductance nearly undivided} -body {
    set values [dict replace $paper frequency 0 r3 1e-9 gds2 4e-4]
    lassign [chimatch::match::input_impedance {*}$values] re im
    close_to $re [expr {1 / (5e-3 * 3 + 4e-4 + 4e-4)}] 1e-9
} -result 1

test match-zin-10 {a negative gds2 fails} -body {
    chimatch::match::input_impedance {*}[dict replace $paper gds2 -1e-12]
} -returnCodes error -errorCode CHIMATCH -result {input_impedance: gds2 must not be negative (-1e-12)}

test match-zin-11 {a zero admittance fails} -body {
    set values [dict replace $paper frequency 0 gm2 0 gmb2 0]
    chimatch::match::input_impedance {*}$values
} -returnCodes error -errorCode CHIMATCH -result {input_impedance: the input admittance is zero}

test match-zin-12 {a missing frequency fails} -body {
    chimatch::match::input_impedance {*}[dict remove $paper frequency]
} -returnCodes error -errorCode CHIMATCH -result {input_impedance: frequency is missing}

test match-zin-13 {a Cgs2 that is not a number fails} -body {
    chimatch::match::input_impedance {*}[dict replace $paper cgs2 NaN]
} -returnCodes error -errorCode CHIMATCH -result {input_impedance: cgs2 is not a finite number (NaN)}

# return loss
test match-s11-1 {100 ohm on 50 ohm reflects a third} -body {
    close_to [chimatch::match::return_loss zin {100 0} rs 50] [expr {20 * log10(1 / 3.0)}]
} -result 1

test match-s11-2 {a reactive part counts} -body {
    set reflection [expr {50 / sqrt(100 ** 2 + 50 ** 2)}]
    close_to [chimatch::match::return_loss zin {50 50} rs 50] [expr {20 * log10($reflection)}]
} -result 1

test match-s11-3 {a perfect match gives minus infinity} -body {
    chimatch::match::return_loss zin {50 0} rs 50
} -result -Inf

test match-s11-4 {zin of exactly -rs fails} -body {
    chimatch::match::return_loss zin {-50 0} rs 50
} -returnCodes error -errorCode CHIMATCH -result {return_loss: zin is -rs, so the reflection is unbounded}

test match-s11-5 {zin just off -rs still gives a figure} -body {
    set figure [chimatch::match::return_loss zin {-49.999 0} rs 50]
    close_to $figure [expr {20 * log10(99.999 / 0.001)}] 1e-6
} -result 1

test match-s11-6 {a zero source resistance fails} -body {
    chimatch::match::return_loss zin {50 0} rs 0
} -returnCodes error -errorCode CHIMATCH -result {return_loss: rs must be positive (0)}

test match-s11-7 {a tiny source resistance still gives a figure} -body {
    set figure [chimatch::match::return_loss zin {50 0} rs 1e-9]
    close_to $figure [expr {20 * log10((50 - 1e-9) / (50 + 1e-9))}] 1e-6
} -result 1

test match-s11-8 {a missing zin fails} -body {
    chimatch::match::return_loss rs 50
} -returnCodes error -errorCode CHIMATCH -result {return_loss: zin is missing}

test match-s11-9 {a zin that is not a complex number fails} -body {
    chimatch::match::return_loss zin {50} rs 50
} -returnCodes error -errorCode CHIMATCH -result {return_loss: zin must be a complex number {re im} (50)}

test match-s11-10 {a zin part that is not a number fails} -body {
    chimatch::match::return_loss zin {50 j} rs 50
} -returnCodes error -errorCode CHIMATCH -result {return_loss: zin.im is not a number (j)}

# match case: the block at tt_27 against its .ac
set zin_devices {m1 nfet_01v8 m2 nfet_01v8 m12 nfet_01v8 m3 nfet_01v8_lvt m4 pfet_01v8
    m6 nfet_01v8 ai.m7 pfet_01v8 ai.m8 nfet_01v8_lvt ai.m9 nfet_01v8 ai.m10 pfet_01v8
    ai.m11 nfet_01v8}
set zin_points {0p1 0 0.1 0p6 5 0.6 1p2 11 1.2}

proc zin_deck {} {
    set lines {{* input impedance of chimatch_lna}
        {vsupply vdd 0 {vdd}}
        {vsource source 0 dc 0 ac 1}
        {rsource source source_dc 50}
        {cblock_in source_dc in 1}
        {xdut in out vdd 0 chimatch_lna}
        {cblock_out out load_dc 1}
        {rload load_dc 0 50}
        .control op}
    foreach {device model} $::zin_devices {
        set path xdut.x[string map {. .x} $device]
        set label [string map {. _} $device]
        foreach parameter {id gm gmbs gds cgs cgd cgb cdb csb cgso cgdo capbd capbs} {
            lappend lines "let ${label}_$parameter = @m.$path.msky130_fd_pr__$model\[$parameter\]" \
                "print ${label}_$parameter"
        }
    }
    foreach {label node} {v_g2 xdut.g2 v_d2 xdut.d2 v_s12 xdut.s12 v_s9 xdut.xai.s9
            v_y xdut.xai.y v_z xdut.xai.z} {
        lappend lines "let $label = v($node)" "print $label"
    }
    # the kit's resistors carry their end capacitance in a subcircuit of their own
    foreach {label element} {c1 xc1.c1 c3 xc3.c1 c4 xc4.c1 r1_end xr1.x0.xc1.c0 r3_end xr3.x0.xc1.c0} {
        lappend lines "let $label = @c.xdut.$element\[capacitance\]" "print $label"
    }
    lappend lines "ac lin 12 0.1e9 1.2e9" "let zin = v(in)/(-i(vsource))"
    foreach {name index frequency} $::zin_points {
        lappend lines "let zin_re_$name = real(zin\[$index\])" "print zin_re_$name" \
            "let zin_im_$name = imag(zin\[$index\])" "print zin_im_$name"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# capacitances from the .op, with the kit's sign convention Cxy = -cxy
proc gate_capacitance {figures device} {
    expr {-[dict get $figures ${device}_cgs] + [dict get $figures ${device}_cgso] - [dict get $figures ${device}_cgb]}
}

proc overlap_capacitance {figures device} {
    expr {-[dict get $figures ${device}_cgd] + [dict get $figures ${device}_cgdo]}
}

proc drain_capacitance {figures device} {
    expr {-[dict get $figures ${device}_cdb] + [dict get $figures ${device}_capbd]}
}

proc zin_values {figures vdd} {
    foreach name [dict keys $figures] {
        set $name [dict get $figures $name]
    }

    set r1 [expr {($vdd - $v_g2) / $m1_id}]
    set r3 [expr {($vdd - $v_d2) / $m2_id}]
    set r12 [expr {$v_s12 / $m12_id}]
    set r5 [expr {$v_s9 / $ai_m9_id}]
    set r6 [expr {($v_y - $v_z) / $ai_m11_id}]

    # d3 load of the CS pair: the active inductor's Rp and Rs from the reference
    # paper's equation 2, with R5 where the paper misprints R7
    set parallel [expr {(1 + $ai_m9_gm * $r5) / $ai_m9_gds}]
    set series [expr {$ai_m7_gm * $ai_m11_gm * (1 + $ai_m9_gm * $r5)
        / ($ai_m8_gm * $ai_m9_gm * $ai_m10_gm * (1 + $ai_m11_gm * $r6))}]
    set load3 [expr {1 / (1 / $parallel + 1 / $series + $m3_gds + $m4_gds)}]

    # out follows d2 at the cancelling split, so M6's Cgs is left out of the d2 load
    return [dict create \
        gm1 $m1_gm gds1 $m1_gds r1 $r1 c1 $c1 \
        cgs1 [gate_capacitance $figures m1] cgd1 [overlap_capacitance $figures m1] \
        gm2 $m2_gm gmb2 $m2_gmbs gds2 $m2_gds \
        cgs2 [expr {-$m2_cgs + $m2_cgso}] cgd2 [overlap_capacitance $figures m2] \
        csb2 [expr {-$m2_csb + $m2_capbs}] \
        cg2 [expr {-$m2_cgb + [drain_capacitance $figures m1] + $r1_end}] \
        r3 $r3 cd2 [expr {[drain_capacitance $figures m2] + $r3_end + [overlap_capacitance $figures m6] - $m6_cgb}] \
        gm12 $m12_gm gmb12 $m12_gmbs gds12 $m12_gds r12 $r12 \
        cd12 [expr {[drain_capacitance $figures m12] + [overlap_capacitance $figures m12]}] \
        c3 $c3 cgs3 [gate_capacitance $figures m3] cgd3 [overlap_capacitance $figures m3] \
        c4 $c4 cgs4 [gate_capacitance $figures m4] cgd4 [overlap_capacitance $figures m4] \
        cs_gain [expr {($m3_gm + $m4_gm) * $load3}]]
}

proc zin_case {} {
    if {[info exists ::zin_case]} {
        return $::zin_case
    }
    set folder [scratch match-zin]
    set netlist [exec sh xschem/netlist.sh [file join $folder netlist]]
    set benchfile [file join $folder match_zin.sp]
    set handle [open $benchfile w]
    puts $handle [zin_deck]
    close $handle
    set result [chimatch::sim::run $benchfile $netlist tt_27 [file join $folder run]]
    set figures [dict get $result figures]
    set values [zin_values $figures [dict get [chimatch::sim::corner tt_27] vdd]]
    set ::zin_case [dict create figures $figures values $values]
    puts [format "match case at tt_27: gm2(1 + gm1 R1) + gmb2 gives %.2f ohm" \
        [chimatch::match::matched_resistance {*}$values]]
    return $::zin_case
}

# tolerances: Re and |Zin| within 10 %, Im within 5 ohm; left out are the bias
# resistors behind the coupling capacitors, M6's Cgs, M12's gate coupling to vbn
# and the phase of the d3 gain in the Miller term
proc zin_compare {name frequency} {
    set case [zin_case]
    set figures [dict get $case figures]
    set simulated_re [dict get $figures zin_re_$name]
    set simulated_im [dict get $figures zin_im_$name]
    lassign [chimatch::match::input_impedance frequency [expr {$frequency * 1e9}] \
        {*}[dict get $case values]] predicted_re predicted_im
    set simulated [expr {hypot($simulated_re, $simulated_im)}]
    set predicted [expr {hypot($predicted_re, $predicted_im)}]
    puts [format "match case at tt_27, %.1f GHz: simulated %.2f %+.2fj ohm, predicted %.2f %+.2fj ohm" \
        $frequency $simulated_re $simulated_im $predicted_re $predicted_im]
    list [expr {abs($predicted_re / $simulated_re - 1) <= 0.10}] \
        [expr {abs($predicted / $simulated - 1) <= 0.10}] \
        [expr {abs($predicted_im - $simulated_im) <= 5.0}]
}

test match-case-1 {Zin at 0.1 GHz against .ac (Re, |Zin|, Im)} -body {
    zin_compare 0p1 0.1
} -result {1 1 1}

test match-case-2 {Zin at 0.6 GHz against .ac (Re, |Zin|, Im)} -body {
    zin_compare 0p6 0.6
} -result {1 1 1}

test match-case-3 {Zin at 1.2 GHz against .ac (Re, |Zin|, Im)} -body {
    zin_compare 1p2 1.2
} -result {1 1 1}

cleanupTests
