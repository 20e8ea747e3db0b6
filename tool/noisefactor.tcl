namespace eval ::chimatch::noisefactor {
    variable boltzmann 1.380649e-23
    variable source_kelvin 290.0
}

proc ::chimatch::noisefactor::take {procedure arguments spec} {
    uplevel 1 [list ::chimatch::paths::take $procedure $arguments $spec]
}

proc ::chimatch::noisefactor::square {z} {
    lassign $z re im
    return [expr {$re * $re + $im * $im}]
}

# the source sees the input divider 1/(1 + gin Rs); matched, this factor is 1
proc ::chimatch::noisefactor::match_factor {gin rs} {
    return [expr {(1 + $gin * $rs) ** 2 / 4.0}]
}

# share of the output signal that each path carries, as |1 + delta|^2 and |1 - delta|^2
proc ::chimatch::noisefactor::cs_share {delta} {
    lassign $delta re im
    return [square [list [expr {1 + $re}] $im]]
}

proc ::chimatch::noisefactor::cg_share {delta} {
    lassign $delta re im
    return [square [list [expr {1 - $re}] [expr {-$im}]]]
}

proc ::chimatch::noisefactor::cs_pair {args} {
    variable source_kelvin
    take cs_pair $args {gamma3 nonnegative gm3 nonnegative gamma4 nonnegative gm4 nonnegative
        rs positive gin nonnegative delta complex temperature positive}
    set pair [expr {$gm3 + $gm4}]
    if {$pair <= 0} {
        ::chimatch::fail "cs_pair: gm3 + gm4 must be greater than zero"
    }
    return [expr {[match_factor $gin $rs] * [cs_share $delta] * $temperature / $source_kelvin
        * ($gamma3 * $gm3 + $gamma4 * $gm4) / ($pair * $pair * $rs)}]
}

proc ::chimatch::noisefactor::r3 {args} {
    variable source_kelvin
    take r3 $args {r3 positive gm1 nonnegative r1 nonnegative gds1 nonnegative gm2 nonnegative
        gmb2 nonnegative gds2 nonnegative rs positive gin nonnegative delta complex
        temperature positive}
    set drive [expr {[::chimatch::paths::cg_transconductance $gm1 $r1 $gds1 $gm2 $gmb2] + $gds2}]
    if {$drive <= 0} {
        ::chimatch::fail "r3: the CG stage has no transconductance"
    }
    return [expr {[match_factor $gin $rs] * [cg_share $delta] * $temperature / $source_kelvin
        / ($r3 * $drive * $drive * $rs)}]
}

# density: the noise current that the active inductor injects at d3, in A^2/Hz
proc ::chimatch::noisefactor::active_inductor {args} {
    variable boltzmann
    variable source_kelvin
    take active_inductor $args {density nonnegative gm3 nonnegative gm4 nonnegative
        rs positive gin nonnegative delta complex}
    set pair [expr {$gm3 + $gm4}]
    if {$pair <= 0} {
        ::chimatch::fail "active_inductor: gm3 + gm4 must be greater than zero"
    }
    return [expr {[match_factor $gin $rs] * [cs_share $delta] * $density
        / (4 * $boltzmann * $source_kelvin * $rs * $pair * $pair)}]
}

# M5, M6 and the load inject at out; the load counts, as in the noise bench
proc ::chimatch::noisefactor::output_stage {args} {
    variable source_kelvin
    take output_stage $args {f nonnegative gamma5 nonnegative gm5 nonnegative gamma6 nonnegative
        gm6 positive rl positive r3 positive cd2 nonnegative gm1 nonnegative r1 nonnegative
        gds1 nonnegative gm2 nonnegative gmb2 nonnegative gds2 nonnegative rs positive
        gin nonnegative delta complex temperature positive}
    set drive [expr {[::chimatch::paths::cg_transconductance $gm1 $r1 $gds1 $gm2 $gmb2] + $gds2}]
    if {$drive <= 0} {
        ::chimatch::fail "output_stage: the CG stage has no transconductance"
    }
    set d2 [square [::chimatch::paths::d2_admittance $f $r3 $gds2 $cd2]]
    set current [expr {$gamma5 * $gm5 + $gamma6 * $gm6 + 1.0 / $rl}]
    return [expr {[match_factor $gin $rs] * [cg_share $delta] * $temperature / $source_kelvin
        * $current * $d2 / ($drive * $drive * $gm6 * $gm6 * $rs)}]
}

# flicker noise as a share of a channel term, falling as 1/f from where the share was read
proc ::chimatch::noisefactor::flicker {args} {
    take flicker $args {channel nonnegative ratio nonnegative at positive f positive}
    return [expr {$channel * $ratio * $at / $f}]
}

# a bias resistor r from an AC ground to the gate, which sees the input through c
proc ::chimatch::noisefactor::bias_resistor {args} {
    variable source_kelvin
    take bias_resistor $args {f positive r positive c positive cgate nonnegative gm nonnegative
        gm3 nonnegative gm4 nonnegative rs positive gin nonnegative delta complex
        temperature positive}
    set pair [expr {$gm3 + $gm4}]
    if {$pair <= 0} {
        ::chimatch::fail "bias_resistor: gm3 + gm4 must be greater than zero"
    }
    set omega [expr {2 * acos(-1) * $f}]
    set source [expr {$rs / (1 + $gin * $rs)}]
    set toward [::chimatch::paths::divide {1 0} [list $source [expr {-1.0 / ($omega * $c)}]] "the coupling path"]
    lassign $toward yr yi
    set divider [square [list [expr {1 + $r * $yr}] [expr {$r * ($yi + $omega * $cgate)}]]]
    set share [expr {$gm / $pair}]
    return [expr {[match_factor $gin $rs] * [cs_share $delta] * $temperature / $source_kelvin
        * $r / $rs * $share * $share / $divider}]
}

# the degenerated current sink of M2 injects at in, where its noise adds to the source's
proc ::chimatch::noisefactor::input_sink {args} {
    variable source_kelvin
    take input_sink $args {gamma12 nonnegative gm12 nonnegative gmb12 nonnegative r12 nonnegative
        rs positive temperature positive}
    set degenerated [expr {($gm12 + $gmb12) * $r12}]
    set current [expr {($gamma12 * $gm12 + ($gm12 + $gmb12) ** 2 * $r12) / (1 + $degenerated) ** 2}]
    return [expr {$temperature / $source_kelvin * $current * $rs}]
}

# M2, M1 and R1 with nothing cancelling them, under a matched input
proc ::chimatch::noisefactor::uncancelled {args} {
    variable source_kelvin
    take uncancelled $args {gamma1 nonnegative gm1 nonnegative r1 positive gds1 nonnegative
        gamma2 nonnegative gm2 nonnegative rs positive temperature positive}
    set g2 [expr {$r1 / (1 + $gds1 * $r1)}]
    set gate [expr {($gamma1 * $gm1 + 1.0 / $r1) * ($gm2 * $g2) ** 2}]
    return [expr {$temperature / $source_kelvin * $rs * ($gamma2 * $gm2 + $gate)}]
}

proc ::chimatch::noisefactor::residual {args} {
    take residual $args {uncancelled nonnegative delta complex}
    return [expr {[square $delta] * $uncancelled}]
}

proc ::chimatch::noisefactor::factor {args} {
    if {[llength $args] == 0} {
        ::chimatch::fail "factor: no noise term given"
    }
    set total 1.0
    foreach term $args {
        if {![::chimatch::paths::finite $term]} {
            ::chimatch::fail "factor: term '$term' is not a number"
        }
        if {$term < 0} {
            ::chimatch::fail "factor: term $term is negative"
        }
        set total [expr {$total + $term}]
    }
    return $total
}

proc ::chimatch::noisefactor::figure {args} {
    take figure $args {factor number}
    if {$factor < 1} {
        ::chimatch::fail "figure: a noise factor below 1 ($factor) is not physical"
    }
    return [expr {10 * log10($factor)}]
}

# short-circuit noise current at the port of the active inductor, per source, in A^2/Hz.
# gmb11 is accepted but drops out, because the source of M11 is on vss.
proc ::chimatch::noisefactor::inductor_noise {args} {
    variable boltzmann
    take inductor_noise $args {f nonnegative temperature positive
        gm7 positive gds7 nonnegative gamma7 nonnegative gm8 nonnegative gds8 nonnegative gamma8 nonnegative
        gm9 nonnegative gmb9 nonnegative gds9 nonnegative gamma9 nonnegative
        gm10 nonnegative gds10 nonnegative gamma10 nonnegative
        gm11 positive gmb11 nonnegative gds11 nonnegative gamma11 nonnegative
        r5 positive r6 positive ct nonnegative cy nonnegative}
    set thermal [expr {4 * $boltzmann * $temperature}]
    set omega [expr {2 * acos(-1) * $f}]

    # node admittances
    set gx [square [list [expr {$gm7 + $gds7 + $gds8}] [expr {$omega * $ct}]]]
    set ry [::chimatch::inductor::load_y [dict create r6 $r6 gm11 $gm11 gds11 $gds11 gds10 $gds10]]
    set gy [square [list [expr {1.0 / $ry}] [expr {$omega * $cy}]]]
    set degeneration [expr {1 + ($gm9 + $gmb9 + $gds9) * $r5}]
    set drive9 [expr {$gm9 / $degeneration}]

    # current into y, then into x, to the port
    set from_y [expr {$drive9 * $drive9 / $gy}]
    set from_x [expr {$gm10 * $gm10 * $from_y / $gx}]

    # M11 and R6 reach y through the divider of R6 and the diode
    set diode [expr {($gm11 + $gds11) * $r6}]
    set noise [dict create \
        m7 [expr {$thermal * $gamma7 * $gm7 * $from_x}] \
        m8 [expr {$thermal * $gamma8 * $gm8 * $from_x}] \
        m9 [expr {$thermal * $gamma9 * $gm9 / ($degeneration * $degeneration)}] \
        m10 [expr {$thermal * $gamma10 * $gm10 * $from_y}] \
        m11 [expr {$thermal * $gamma11 * $gm11 / (1 + $diode) ** 2 * $from_y}] \
        r5 [expr {$thermal / $r5 * (($degeneration - 1) / $degeneration) ** 2}] \
        r6 [expr {$thermal / $r6 * ($diode / (1 + $diode)) ** 2 * $from_y}]]
    dict set noise total [::tcl::mathop::+ {*}[dict values $noise]]
    return $noise
}
