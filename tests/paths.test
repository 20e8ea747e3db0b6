source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1e-12, abs($expected))}]
}

proc near_pair {value expected} {
    lassign $value vr vi
    lassign $expected er ei
    set scale [expr {max(abs($er), abs($ei))}]
    return [expr {abs($vr - $er) <= 1e-9 * $scale && abs($vi - $ei) <= 1e-9 * $scale}]
}

# a stage with round numbers: G = 5 mS * (1 + 2) + 1 mS = 16 mS, out admittance 46 mS
set cg {gm1 2e-3 r1 1000 gds1 0 cg2 0 gm2 5e-3 gmb2 1e-3 gds2 0 r3 400 cd2 0}
set out {gm6 20e-3 gmb6 4e-3 gds6 1e-3 rl 50 gds5 1e-3 cout 0}
set pi [expr {acos(-1)}]

# polar

test paths-polar-1 {magnitude and phase in degrees} -body {
    lassign [chimatch::paths::polar {3 4}] magnitude phase
    list [near $magnitude 5.0] [near $phase [expr {atan2(4, 3) * 180 / $pi}]]
} -result {1 1}

test paths-polar-2 {a negative imaginary part gives a negative phase} -body {
    lassign [chimatch::paths::polar {0 -2}] magnitude phase
    list [near $magnitude 2.0] [near $phase -90.0]
} -result {1 1}

test paths-polar-3 {a garbled complex number fails} -body {
    chimatch::paths::polar {1 x}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*must be a complex number*}

test paths-polar-4 {no argument fails} -body {
    chimatch::paths::polar
} -returnCodes error -errorCode CHIMATCH -match glob -result {*give one complex number*}

# CG path

test paths-cg-1 {CG gain at low frequency} -body {
    set gain [chimatch::paths::cg_gain f 0 {*}$cg {*}$out]
    near_pair $gain [list [expr {0.016 * 400 * 0.02 / 0.046}] 0.0]
} -result 1

test paths-cg-2 {the d2 capacitance gives the CG gain its phase} -body {
    set gain [chimatch::paths::cg_gain f 1e9 {*}[dict replace $cg cd2 1e-13] {*}$out]
    set b [expr {2 * $pi * 1e9 * 1e-13}]
    set norm [expr {0.0025 ** 2 + $b ** 2}]
    set follower [expr {0.02 / 0.046}]
    near_pair $gain [list [expr {0.016 * 0.0025 / $norm * $follower}] [expr {-0.016 * $b / $norm * $follower}]]
} -result 1

test paths-cg-3 {the g2 capacitance lags the boost} -body {
    set gain [chimatch::paths::cg_gain f 1e9 {*}[dict replace $cg cg2 1e-13] {*}$out]
    set x [expr {2 * $pi * 1e9 * 1000 * 1e-13}]
    set boost_re [expr {2 / (1 + $x * $x)}]
    set boost_im [expr {-2 * $x / (1 + $x * $x)}]
    set scale [expr {400 * 0.02 / 0.046}]
    near_pair $gain [list [expr {(5e-3 * (1 + $boost_re) + 1e-3) * $scale}] [expr {5e-3 * $boost_im * $scale}]]
} -result 1

test paths-cg-4 {M1's output conductance lowers the boost} -body {
    set gain [chimatch::paths::cg_gain f 0 {*}[dict replace $cg gds1 1e-3] {*}$out]
    near_pair $gain [list [expr {(5e-3 * (1 + 1.0) + 1e-3) * 400 * 0.02 / 0.046}] 0.0]
} -result 1

test paths-cg-5 {gds2 feeds in forward and loads d2} -body {
    set gain [chimatch::paths::cg_gain f 0 {*}[dict replace $cg gds2 1e-3] {*}$out]
    near_pair $gain [list [expr {0.017 / (0.0025 + 0.001) * 0.02 / 0.046}] 0.0]
} -result 1

test paths-cg-6 {an R3 of zero fails} -body {
    chimatch::paths::cg_gain f 0 {*}[dict replace $cg r3 0] {*}$out
} -returnCodes error -errorCode CHIMATCH -match glob -result {*r3 must be greater than zero*}

test paths-cg-7 {a small R3 is taken} -body {
    set gain [chimatch::paths::cg_gain f 0 {*}[dict replace $cg r3 1e-9] {*}$out]
    near_pair $gain [list [expr {0.016 * 1e-9 * 0.02 / 0.046}] 0.0]
} -result 1

test paths-cg-8 {a negative gm2 fails} -body {
    chimatch::paths::cg_gain f 0 {*}[dict replace $cg gm2 -1e-12] {*}$out
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gm2 must not be negative*}

test paths-cg-9 {a gm2 of zero is taken} -body {
    set gain [chimatch::paths::cg_gain f 0 {*}[dict replace $cg gm2 0] {*}$out]
    near_pair $gain [list [expr {1e-3 * 400 * 0.02 / 0.046}] 0.0]
} -result 1

test paths-cg-10 {a load of zero fails} -body {
    chimatch::paths::cg_gain f 0 {*}$cg {*}[dict replace $out rl 0]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*rl must be greater than zero*}

test paths-cg-11 {a negative frequency fails} -body {
    chimatch::paths::cg_gain f -1 {*}$cg {*}$out
} -returnCodes error -errorCode CHIMATCH -match glob -result {*f must not be negative*}

test paths-cg-12 {a missing argument fails} -body {
    chimatch::paths::cg_gain f 0 {*}[dict remove $cg cd2] {*}$out
} -returnCodes error -errorCode CHIMATCH -match glob -result {*argument cd2 is missing*}

test paths-cg-13 {a text value fails} -body {
    chimatch::paths::cg_gain f 0 {*}[dict replace $cg gm1 2mS] {*}$out
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gm1 must be a number*}

test paths-cg-14 {NaN is not a number here} -body {
    chimatch::paths::cg_gain f 0 {*}[dict replace $cg r1 NaN] {*}$out
} -returnCodes error -errorCode CHIMATCH -match glob -result {*r1 must be a number*}

test paths-cg-15 {an unknown argument fails} -body {
    chimatch::paths::cg_gain f 0 {*}$cg {*}$out r2 1000
} -returnCodes error -errorCode CHIMATCH -match glob -result {*unknown argument r2*}

test paths-cg-16 {an odd argument list fails} -body {
    chimatch::paths::cg_gain f 0 {*}$cg {*}$out cout
} -returnCodes error -errorCode CHIMATCH -match glob -result {*name value pairs*}

# CS path

test paths-cs-1 {CS gain with a complex impedance at d3} -body {
    set gain [chimatch::paths::cs_gain f 0 gm3 15e-3 gm4 13e-3 zd3 {100 -50} gm5 22e-3 {*}$out]
    set scale [expr {0.028 * 0.022 / 0.046}]
    near_pair $gain [list [expr {100 * $scale}] [expr {-50 * $scale}]]
} -result 1

test paths-cs-2 {the out capacitance adds its lag} -body {
    set gain [chimatch::paths::cs_gain f 1e9 gm3 15e-3 gm4 13e-3 zd3 {100 0} gm5 22e-3 {*}[dict replace $out cout 1e-12]]
    set b [expr {2 * $pi * 1e9 * 1e-12}]
    set norm [expr {0.046 ** 2 + $b ** 2}]
    near_pair $gain [list [expr {2.8 * 0.022 * 0.046 / $norm}] [expr {-2.8 * 0.022 * $b / $norm}]]
} -result 1

test paths-cs-3 {a garbled d3 impedance fails} -body {
    chimatch::paths::cs_gain f 0 gm3 15e-3 gm4 13e-3 zd3 100 gm5 22e-3 {*}$out
} -returnCodes error -errorCode CHIMATCH -match glob -result {*zd3 must be a complex number*}

test paths-cs-4 {a negative gm4 fails} -body {
    chimatch::paths::cs_gain f 0 gm3 15e-3 gm4 -1e-3 zd3 {100 0} gm5 22e-3 {*}$out
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gm4 must not be negative*}

test paths-cs-5 {a missing gm5 fails} -body {
    chimatch::paths::cs_gain f 0 gm3 15e-3 gm4 13e-3 zd3 {100 0} {*}$out
} -returnCodes error -errorCode CHIMATCH -match glob -result {*argument gm5 is missing*}

# cancelling condition

test paths-cancel-1 {gm3 + gm4 that makes the two paths equal} -body {
    set needed [chimatch::paths::cancelling_transconductance f 0 {*}$cg \
        gm5 22e-3 gm6 20e-3 zd3 {100 -50}]
    near $needed [expr {0.02 * 0.016 * 400 / (0.022 * sqrt(100 ** 2 + 50 ** 2))}]
} -result 1

test paths-cancel-2 {at that gm3 + gm4 the CS gain has the size of the CG gain} -body {
    set needed [chimatch::paths::cancelling_transconductance f 0 {*}$cg gm5 22e-3 gm6 20e-3 zd3 {100 0}]
    set cs [chimatch::paths::cs_gain f 0 gm3 $needed gm4 0 zd3 {100 0} gm5 22e-3 {*}$out]
    near [lindex $cs 0] [expr {0.016 * 400 * 0.02 / 0.046}]
} -result 1

test paths-cancel-3 {a gm5 of zero fails} -body {
    chimatch::paths::cancelling_transconductance f 0 {*}$cg gm5 0 gm6 20e-3 zd3 {100 0}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gm5 must be greater than zero*}

test paths-cancel-4 {a small gm5 is taken} -body {
    set needed [chimatch::paths::cancelling_transconductance f 0 {*}$cg gm5 1e-9 gm6 20e-3 zd3 {100 0}]
    near $needed [expr {0.02 * 0.016 * 400 / (1e-9 * 100)}]
} -result 1

test paths-cancel-5 {a d3 impedance of zero fails} -body {
    chimatch::paths::cancelling_transconductance f 0 {*}$cg gm5 22e-3 gm6 20e-3 zd3 {0 0}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*zd3 is zero*}

# ratio and mismatch

test paths-ratio-1 {CS over CG} -body {
    near_pair [chimatch::paths::ratio cs {2 1} cg {1 1}] {1.5 -0.5}
} -result 1

test paths-ratio-2 {a CG gain of zero fails} -body {
    chimatch::paths::ratio cs {2 1} cg {0 0}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*CG gain is zero*}

test paths-ratio-3 {a missing CS gain fails} -body {
    chimatch::paths::ratio cg {1 0}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*argument cs is missing*}

test paths-mismatch-1 {real gains} -body {
    near_pair [chimatch::paths::mismatch cs {3 0} cg {1 0}] {0.5 0.0}
} -result 1

test paths-mismatch-2 {equal magnitudes in quadrature} -body {
    near_pair [chimatch::paths::mismatch cs {1 1} cg {1 -1}] {0.0 1.0}
} -result 1

test paths-mismatch-3 {the CS gain below the CG gain gives a negative mismatch} -body {
    near_pair [chimatch::paths::mismatch cs {1 0} cg {3 0}] {-0.5 0.0}
} -result 1

test paths-mismatch-4 {opposite gains fail} -body {
    chimatch::paths::mismatch cs {1 0} cg {-1 0}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*sum of the path gains is zero*}

test paths-mismatch-5 {a text gain fails} -body {
    chimatch::paths::mismatch cs {1 a} cg {1 0}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*cs must be a complex number*}

cleanupTests
