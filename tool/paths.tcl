package require math::complexnumbers

namespace eval ::chimatch::paths {
    namespace import ::math::complexnumbers::complex ::math::complexnumbers::mod \
        ::math::complexnumbers::arg
}

# Tcl reads NaN and Inf as doubles
proc ::chimatch::paths::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# named arguments of an equation, checked and set in the caller
# kinds: number, positive (> 0), nonnegative (>= 0), complex ({re im})
proc ::chimatch::paths::take {procedure arguments spec} {
    if {[llength $arguments] % 2 != 0} {
        ::chimatch::fail "$procedure: arguments come as name value pairs, got '$arguments'"
    }
    set known [dict keys $spec]
    foreach name [dict keys $arguments] {
        if {$name ni $known} {
            ::chimatch::fail "$procedure: unknown argument $name (known: $known)"
        }
    }
    dict for {name kind} $spec {
        if {![dict exists $arguments $name]} {
            ::chimatch::fail "$procedure: argument $name is missing"
        }
        set value [dict get $arguments $name]
        if {$kind eq "complex"} {
            if {[llength $value] != 2 || ![finite [lindex $value 0]] || ![finite [lindex $value 1]]} {
                ::chimatch::fail "$procedure: $name must be a complex number {re im}, got '$value'"
            }
            uplevel 1 [list set $name [complex [expr {double([lindex $value 0])}] [expr {double([lindex $value 1])}]]]
            continue
        }
        if {![finite $value]} {
            ::chimatch::fail "$procedure: $name must be a number, got '$value'"
        }
        switch -- $kind {
            positive {
                if {$value <= 0} {
                    ::chimatch::fail "$procedure: $name must be greater than zero, got $value"
                }
            }
            nonnegative {
                if {$value < 0} {
                    ::chimatch::fail "$procedure: $name must not be negative, got $value"
                }
            }
        }
        uplevel 1 [list set $name [expr {double($value)}]]
    }
}

# complex helpers on {re im} pairs
proc ::chimatch::paths::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::chimatch::paths::divide {a b what} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        ::chimatch::fail "$what is zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc ::chimatch::paths::polar {args} {
    if {[llength $args] != 1} {
        ::chimatch::fail "polar: give one complex number {re im}"
    }
    take polar [list value [lindex $args 0]] {value complex}
    return [list [mod $value] [expr {[arg $value] * 180.0 / acos(-1)}]]
}

# boost loop: gm1 works into R1 in parallel with M1's output resistance
proc ::chimatch::paths::cg_transconductance {gm1 r1 gds1 gm2 gmb2} {
    set boost [expr {$gm1 * $r1 / (1 + $gds1 * $r1)}]
    return [expr {$gm2 * (1 + $boost) + $gmb2}]
}

# the same with the pole of g2, which lags the boost at the top of the band
proc ::chimatch::paths::cg_drive {f gm1 r1 gds1 gm2 gmb2 gds2 cg2} {
    set load [expr {$r1 / (1 + $gds1 * $r1)}]
    set boost [divide [list [expr {$gm1 * $load}] 0] [list 1 [expr {2 * acos(-1) * $f * $load * $cg2}]] "the g2 pole"]
    lassign $boost br bi
    return [list [expr {$gm2 * (1 + $br) + $gmb2 + $gds2}] [expr {$gm2 * $bi}]]
}

proc ::chimatch::paths::d2_admittance {f r3 gds2 cd2} {
    return [list [expr {1.0 / $r3 + $gds2}] [expr {2 * acos(-1) * $f * $cd2}]]
}

# out: the follower's source, the load and M5's drain
proc ::chimatch::paths::out_admittance {f gm6 gmb6 gds6 rl gds5 cout} {
    return [list [expr {$gm6 + $gmb6 + $gds6 + 1.0 / $rl + $gds5}] [expr {2 * acos(-1) * $f * $cout}]]
}

proc ::chimatch::paths::cg_gain {args} {
    take cg_gain $args {f nonnegative gm1 nonnegative r1 nonnegative gds1 nonnegative
        cg2 nonnegative gm2 nonnegative gmb2 nonnegative gds2 nonnegative r3 positive
        cd2 nonnegative gm6 nonnegative gmb6 nonnegative gds6 nonnegative rl positive
        gds5 nonnegative cout nonnegative}
    set drive [cg_drive $f $gm1 $r1 $gds1 $gm2 $gmb2 $gds2 $cg2]
    set d2 [divide $drive [d2_admittance $f $r3 $gds2 $cd2] "the d2 admittance"]
    set follower [divide [list $gm6 0] [out_admittance $f $gm6 $gmb6 $gds6 $rl $gds5 $cout] "the out admittance"]
    return [multiply $d2 $follower]
}

proc ::chimatch::paths::cs_gain {args} {
    take cs_gain $args {f nonnegative gm3 nonnegative gm4 nonnegative zd3 complex
        gm5 nonnegative gm6 nonnegative gmb6 nonnegative gds6 nonnegative rl positive
        gds5 nonnegative cout nonnegative}
    set d3 [multiply [list [expr {$gm3 + $gm4}] 0] $zd3]
    set output [divide [list $gm5 0] [out_admittance $f $gm6 $gmb6 $gds6 $rl $gds5 $cout] "the out admittance"]
    return [multiply $d3 $output]
}

# both paths reach out through the same node, so its admittance drops out
proc ::chimatch::paths::cancelling_transconductance {args} {
    take cancelling_transconductance $args {f nonnegative gm1 nonnegative r1 nonnegative
        gds1 nonnegative cg2 nonnegative gm2 nonnegative gmb2 nonnegative gds2 nonnegative
        r3 positive cd2 nonnegative gm5 positive gm6 nonnegative zd3 complex}
    set drive [cg_drive $f $gm1 $r1 $gds1 $gm2 $gmb2 $gds2 $cg2]
    set d2 [divide [multiply $drive [list $gm6 0]] [d2_admittance $f $r3 $gds2 $cd2] "the d2 admittance"]
    set needed [divide $d2 [multiply [list $gm5 0] $zd3] "zd3"]
    return [mod $needed]
}

proc ::chimatch::paths::ratio {args} {
    take ratio $args {cs complex cg complex}
    return [divide $cs $cg "the CG gain"]
}

proc ::chimatch::paths::mismatch {args} {
    take mismatch $args {cs complex cg complex}
    lassign $cs csr csi
    lassign $cg cgr cgi
    return [divide [list [expr {$csr - $cgr}] [expr {$csi - $cgi}]] \
        [list [expr {$csr + $cgr}] [expr {$csi + $cgi}]] "the sum of the path gains"]
}
