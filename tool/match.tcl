package require math::complexnumbers

namespace eval ::chimatch::match {
    namespace path ::math::complexnumbers
}

proc ::chimatch::match::series {first second} {
    return [expr {$first * $second / ($first + $second)}]
}

# low-frequency match of the gm-boosted common-gate stage
proc ::chimatch::match::input_conductance {args} {
    set values [::chimatch::arguments input_conductance $args {
        gm1 nonnegative r1 nonnegative gm2 nonnegative gmb2 nonnegative} 0]
    dict with values {}
    return [expr {$gm2 * (1 + $gm1 * $r1) + $gmb2}]
}

proc ::chimatch::match::matched_resistance {args} {
    set conductance [input_conductance {*}$args]
    if {$conductance == 0} {
        ::chimatch::fail "matched_resistance: the input conductance is zero"
    }
    return [expr {1.0 / $conductance}]
}

# body_ratio is gmb2/gm2
proc ::chimatch::match::matching_gm2 {args} {
    set values [::chimatch::arguments matching_gm2 $args {
        rs positive gm1 nonnegative r1 nonnegative body_ratio nonnegative} 0]
    dict with values {}
    return [expr {1.0 / ($rs * (1 + $gm1 * $r1 + $body_ratio))}]
}

# input node capacitance; each gate reaches in through its coupling capacitor.
# R7, R4 and R8 are left out, because behind 10 pF they draw a negligible share
# of the input current
proc ::chimatch::match::input_capacitance {args} {
    set values [::chimatch::arguments input_capacitance $args {
        gm1 nonnegative r1 nonnegative c1 positive cgs1 nonnegative cgd1 nonnegative
        c3 positive cgs3 nonnegative cgd3 nonnegative
        c4 positive cgs4 nonnegative cgd4 nonnegative cs_gain nonnegative
        csb2 nonnegative cd12 nonnegative} 0]
    dict with values {}
    set gate1 [expr {$cgs1 + (1 + $gm1 * $r1) * $cgd1}]
    set gate3 [expr {$cgs3 + (1 + $cs_gain) * $cgd3}]
    set gate4 [expr {$cgs4 + (1 + $cs_gain) * $cgd4}]
    return [expr {$csb2 + $cd12 + [series $c1 $gate1] + [series $c3 $gate3] + [series $c4 $gate4]}]
}

# input impedance as a complex number {re im}
proc ::chimatch::match::input_impedance {args} {
    set values [::chimatch::arguments input_impedance $args {
        frequency nonnegative
        gm1 nonnegative gds1 nonnegative r1 positive c1 positive cgs1 nonnegative cgd1 nonnegative
        gm2 nonnegative gmb2 nonnegative gds2 nonnegative cgs2 nonnegative cgd2 nonnegative
        cg2 nonnegative r3 positive cd2 nonnegative
        gm12 nonnegative gmb12 nonnegative gds12 nonnegative r12 nonnegative} 0]
    set capacitance [input_capacitance {*}$args]
    dict with values {}
    set omega [expr {2 * acos(-1) * $frequency}]
    set share1 [expr {$c1 / ($c1 + $cgs1 + (1 + $gm1 * $r1) * $cgd1)}]

    # g2 and d2 are solved together, because in this block the pole at g2 and
    # the feedback of gds2 through R3 are not small beside the boost
    set a11 [complex [expr {1 / $r1 + $gds1}] [expr {$omega * ($cg2 + $cgs2 + $cgd2 + $cgd1)}]]
    set a12 [complex 0.0 [expr {-$omega * $cgd2}]]
    set b1 [complex [expr {-$gm1 * $share1}] [expr {$omega * ($cgs2 + $cgd1 * $share1)}]]
    set a21 [complex $gm2 [expr {-$omega * $cgd2}]]
    set a22 [complex [expr {1 / $r3 + $gds2}] [expr {$omega * ($cd2 + $cgd2)}]]
    set b2 [complex [expr {$gm2 + $gmb2 + $gds2}] 0.0]
    set determinant [- [* $a11 $a22] [* $a12 $a21]]
    set gate2 [/ [- [* $b1 $a22] [* $a12 $b2]] $determinant]
    set drain2 [/ [- [* $a11 $b2] [* $a21 $b1]] $determinant]

    # section 2.2 form, with gmb2, gds2 and the sink beside it
    set boost [- [complex 1.0 0.0] $gate2]
    set admittance [* [complex $gm2 [expr {$omega * $cgs2}]] $boost]
    set sink [expr {$gds12 / (1 + ($gm12 + $gmb12 + $gds12) * $r12)}]
    set admittance [+ $admittance [* [complex $gds2 0.0] [- [complex 1.0 0.0] $drain2]]]
    set admittance [+ $admittance [complex [expr {$gmb2 + $sink}] [expr {$omega * $capacitance}]]]
    if {[mod $admittance] == 0} {
        ::chimatch::fail "input_impedance: the input admittance is zero"
    }
    return [/ [complex 1.0 0.0] $admittance]
}

proc ::chimatch::match::return_loss {args} {
    set values [::chimatch::arguments return_loss $args {rs positive} 0]
    if {![dict exists $args zin]} {
        ::chimatch::fail "return_loss: zin is missing"
    }
    set zin [dict get $args zin]
    if {[catch {llength $zin} count] || $count != 2} {
        ::chimatch::fail "return_loss: zin must be a complex number {re im} ($zin)"
    }
    lassign $zin re im
    dict set values zin.re $re
    dict set values zin.im $im
    set values [::chimatch::arguments return_loss $values {rs positive zin.re any zin.im any} 0]
    set rs [dict get $values rs]
    set re [dict get $values zin.re]
    set im [dict get $values zin.im]
    set sum [complex [expr {$re + $rs}] $im]
    if {[mod $sum] == 0} {
        ::chimatch::fail "return_loss: zin is -rs, so the reflection is unbounded"
    }
    set reflection [mod [/ [complex [expr {$re - $rs}] $im] $sum]]
    if {$reflection == 0} {
        return -Inf
    }
    return [expr {20 * log10($reflection)}]
}
