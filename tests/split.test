source [file join [file dirname [file normalize [info script]]] common.tcl]

proc close_to {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

set stage {b 5.0 gm5 0.02 gm6 0.018 rl 50.0}

# AIP3 at a split
test split-aip3-1 {AIP3 of a split agrees with the third-order expansion computed in the test} -body {
    # X = 50 (0.02 * 5 + 0.018 * 2) = 6.8, Y = 1.9, a Y - X = -3
    set first [expr {6.8 / 1.9}]
    set third [expr {50 * (0.02 * (-3.0) ** 3 + (-0.01) * 125 * 1.9 ** 3) / 1.9 ** 4}]
    close_to [chimatch::split::aip3 a 2.0 {*}$stage k5 -0.01 k6 0.02] [expr {sqrt(4.0 / 3 * abs($first / $third))}]
} -result 1

# M5's distortion current sees RL / Y, while M6 relays d2 to the fundamental
test split-aip3-2 {at the cancelling split only M5's term is left, sqrt(4 gm5 Y / (3 |K5|)) / b} -body {
    close_to [chimatch::split::aip3 a [expr {0.02 * 50 * 5.0}] {*}$stage k5 -0.01 k6 0.02] \
        [expr {sqrt(4 * 0.02 * 1.9 / (3 * 0.01)) / 5.0}] 1e-9
} -result 1

test split-aip3-3 {third-order terms that cancel fail} -body {
    chimatch::split::aip3 a 2.0 {*}$stage k5 0 k6 0
} -returnCodes error -errorCode CHIMATCH -result {aip3: the third-order terms of M5 and M6 cancel, so AIP3 is unbounded}

test split-aip3-4 {a CG gain just below zero fails} -body {
    chimatch::split::aip3 a -1e-9 {*}$stage k5 -0.01 k6 0.02
} -returnCodes error -errorCode CHIMATCH -result {aip3: a must not be negative (-1e-9)}

test split-aip3-5 {a zero CG gain leaves the CS path alone} -body {
    # X = 5, Y = 1.9, a Y - X = -5
    set third [expr {50 * (0.02 * (-5.0) ** 3 + (-0.01) * 125 * 1.9 ** 3) / 1.9 ** 4}]
    close_to [chimatch::split::aip3 a 0 {*}$stage k5 -0.01 k6 0.02] [expr {sqrt(4.0 / 3 * abs(5 / 1.9 / $third))}]
} -result 1

test split-aip3-6 {a zero CS gain fails} -body {
    chimatch::split::aip3 a 2.0 {*}[dict replace $stage b 0] k5 -0.01 k6 0.02
} -returnCodes error -errorCode CHIMATCH -result {aip3: b must be positive (0)}

test split-aip3-7 {a tiny CS gain is taken} -body {
    string is double -strict [chimatch::split::aip3 a 2.0 {*}[dict replace $stage b 1e-9] k5 -0.01 k6 0.02]
} -result 1

test split-aip3-8 {a missing K6 fails} -body {
    chimatch::split::aip3 a 2.0 {*}$stage k5 -0.01
} -returnCodes error -errorCode CHIMATCH -result {aip3: k6 is missing}

test split-aip3-9 {a load that is not a number fails} -body {
    chimatch::split::aip3 a 2.0 {*}[dict replace $stage rl 50R] k5 -0.01 k6 0.02
} -returnCodes error -errorCode CHIMATCH -result {aip3: rl is not a number (50R)}

test split-aip3-10 {a zero gm6 fails} -body {
    chimatch::split::aip3 a 2.0 {*}[dict replace $stage gm6 0] k5 -0.01 k6 0.02
} -returnCodes error -errorCode CHIMATCH -result {aip3: gm6 must be positive (0)}

test split-aip3-11 {a NaN gain fails} -body {
    chimatch::split::aip3 a NaN {*}$stage k5 -0.01 k6 0.02
} -returnCodes error -errorCode CHIMATCH -result {aip3: a is not a finite number (NaN)}

# the greatest of the candidates; with k5 = 0 AIP3 grows without bound towards the cancelling a = 5
test split-greatest-1 {the candidate nearest the cancelling split wins in either order} -body {
    lmap candidates {{2.0 4.9 8.0} {8.0 4.9 2.0}} {
        dict get [chimatch::split::greatest candidates $candidates {*}$stage k5 0 k6 0.02] a
    }
} -result {4.9 4.9}

test split-greatest-2 {of two unequal candidates the greater AIP3 wins in either order} -body {
    # 5.5 lies 0.5 from the cancelling a, 4.0 lies 1.0 from it
    lmap candidates {{4.0 5.5} {5.5 4.0}} {
        dict get [chimatch::split::greatest candidates $candidates {*}$stage k5 0 k6 0.02] a
    }
} -result {5.5 5.5}

test split-greatest-3 {the winner carries its AIP3} -body {
    set best [chimatch::split::greatest candidates {4.0 5.5} {*}$stage k5 0 k6 0.02]
    # X = 50 (0.1 + 0.099) = 9.95, Y = 1.9, a Y - X = 0.5
    set expected [expr {sqrt(4.0 / 3 * (9.95 / 1.9) / abs(50 * 0.02 * 0.5 ** 3 / 1.9 ** 4))}]
    close_to [dict get $best aip3] $expected
} -result 1

test split-greatest-4 {an empty candidate list fails} -body {
    chimatch::split::greatest candidates {} {*}$stage k5 0 k6 0.02
} -returnCodes error -errorCode CHIMATCH -result {greatest: candidates is empty}

test split-greatest-5 {a garbled candidate fails} -body {
    chimatch::split::greatest candidates {4.0 five} {*}$stage k5 0 k6 0.02
} -returnCodes error -errorCode CHIMATCH -result {greatest: candidates holds 'five', not a number of at least 0}

# equation 22 and the cancelling split
test split-optimal-1 {equation 22 gives a = 2 RL gm5 b / (3 + gm6 RL)} -body {
    set optimal [chimatch::split::optimal {*}$stage]
    list [close_to [dict get $optimal a] [expr {2 * 50 * 0.02 * 5 / 3.9}]] \
        [close_to [dict get $optimal of_cancelling] [expr {2 / 3.9}]] \
        [close_to [dict get $optimal ratio] [expr {2 * 50 * 0.02 / 3.9}]]
} -result {1 1 1}

test split-optimal-2 {equation 22 is the zero of 2 (A Y - X) + A Y} -body {
    set a [dict get [chimatch::split::optimal {*}$stage] a]
    set x [expr {50 * (0.02 * 5 + 0.018 * $a)}]
    set y 1.9
    expr {abs(2 * ($a * $y - $x) + $a * $y) < 1e-12}
} -result 1

test split-optimal-3 {a missing gm5 fails} -body {
    chimatch::split::optimal b 5.0 gm6 0.018 rl 50
} -returnCodes error -errorCode CHIMATCH -result {optimal: gm5 is missing}

test split-cancelling-1 {the cancelling split has a = gm5 RL b and CG share gm6 RL / (1 + gm6 RL)} -body {
    set cancelling [chimatch::split::cancelling {*}$stage]
    list [close_to [dict get $cancelling a] 5.0] [close_to [dict get $cancelling share] [expr {0.9 / 1.9}]] \
        [close_to [dict get $cancelling of_cancelling] 1.0]
} -result {1 1 1}

test split-cancelling-2 {a zero load fails} -body {
    chimatch::split::cancelling {*}[dict replace $stage rl 0]
} -returnCodes error -errorCode CHIMATCH -result {cancelling: rl must be positive (0)}

test split-cancelling-3 {an unknown argument fails} -body {
    chimatch::split::cancelling {*}$stage k5 0.01
} -returnCodes error -errorCode CHIMATCH -match glob -result {cancelling: unknown argument k5 *}

# two-tone of the block at the equation 22 split and on each side of it; the split
# is moved by R3's length, read off a straight line of a against length through
# two .op runs, because the resistor's ends and the d2 load keep a from following L
set load 50.0
set sides {0.7 1.0 1.4}
set built [catch {
    set netlist [exec sh xschem/netlist.sh [scratch split_netlist]]
    set tables [scratch split_tables]
    chimatch::tables::build -jobs 2 -corners tt_27 -config [file join $cases dcpoint_devices.tcl] -folder $tables
    set table [chimatch::lookup::load tt_27 $tables]
    set op [dict get [chimatch::sim::run [file join $cases split_op.sp] $netlist tt_27 [scratch split_op]] figures]
    set sizes [chimatch::sizes::load]
    set gm5 [dict get $op gm5]
    set gm6 [dict get $op gm6]
    set k5 [expr {[dict get $sizes M5.w] / 5.0 * [chimatch::lookup::value $table nfet_01v8_lvt \
        [dict get $sizes M5.l] 0.0 [dict get $op vds5] [dict get $op vgs5] d3id] / 6}]
    set k6 [expr {[dict get $sizes M6.w] / 5.0 * [chimatch::lookup::value $table nfet_01v8 \
        [dict get $sizes M6.l] [dict get $op vsb6] [dict get $op vds6] [dict get $op vgs6] d3id] / 6}]
    set stage [list b [dict get $op gain_cs] gm5 $gm5 gm6 $gm6 rl $load]
    set optimal [chimatch::split::optimal {*}$stage]
    set cancelling [chimatch::split::cancelling {*}$stage]
    set text [read_file $netlist]
    if {![regexp {(?n)^(XR3 vdd d2 \S+ \S+ L=)(\S+)} $text -> prefix length]} {
        error "no R3 in $netlist"
    }
    set folder [scratch split_op_half]
    set half [format %.3f [expr {$length / 2}]]
    set handle [open [file join $folder chimatch_lna.spice] w]
    puts -nonewline $handle [regsub {(?n)^(XR3 vdd d2 \S+ \S+ L=)\S+} $text "\\1$half"]
    close $handle
    set shorter [dict get [chimatch::sim::run [file join $cases split_op.sp] \
        [file join $folder chimatch_lna.spice] tt_27 $folder] figures]
    set slope [expr {([dict get $op gain_cg] - [dict get $shorter gain_cg]) / ($length - $half)}]
    puts [format "split op: a %.3f, b %.3f, gm5 %.4g S, gm6 %.4g S, k5 %.4g A/V3, k6 %.4g A/V3" \
        [dict get $op gain_cg] [dict get $op gain_cs] $gm5 $gm6 $k5 $k6]
    puts [format "split: equation 22 a %.3f (%.2f of the cancelling a %.3f), now %.2f of it" \
        [dict get $optimal a] [dict get $optimal of_cancelling] [dict get $cancelling a] \
        [expr {[dict get $op gain_cg] / [dict get $cancelling a]}]]
    set points {}
    foreach side $sides {
        set target [expr {$side * [dict get $optimal a]}]
        set scaled [format %.3f [expr {$length + ($target - [dict get $op gain_cg]) / $slope}]]
        set folder [scratch split_r3_$side]
        set copy [file join $folder chimatch_lna.spice]
        set handle [open $copy w]
        puts -nonewline $handle [regsub {(?n)^(XR3 vdd d2 \S+ \S+ L=)\S+} $text "\\1$scaled"]
        close $handle
        set run [chimatch::sim::run [file join $cases split_twotone.sp] $copy tt_27 $folder]
        set figures [dict get $run figures]
        set a [dict get $figures gain_cg]
        set b [dict get $figures gain_cs]
        set predicted [chimatch::split::aip3 a $a b $b gm5 $gm5 gm6 $gm6 k5 $k5 k6 $k6 rl $load]
        # a matched input sees the available power, v^2 / (2 Rs)
        set predicted_dbm [expr {10 * log10($predicted ** 2 / (2 * $load) / 1e-3)}]
        dict set points $side [dict create length $scaled iip3 [dict get $figures iip3_dbm] \
            a $a b $b predicted $predicted_dbm seconds [dict get $run seconds]]
        puts [format "split R3 L=%s um: a %.3f, b %.3f, a over gm5 RL b %.2f, IIP3 %.2f dBm, output stage AIP3 %.2f dBm, %.1f s" \
            $scaled $a $b [expr {$a / ($gm5 * $load * $b)}] [dict get $figures iip3_dbm] $predicted_dbm [dict get $run seconds]]
    }
} message]
if {$built} {
    puts "split two-tone failed: $message"
}

test split-twotone-1 {the three two-tone runs ran and printed finite figures} -body {
    list $built [llength [dict keys $points]] [lsort -unique [lmap side $sides {
        set iip3 [dict get $points $side iip3]
        expr {[string is double -strict $iip3] && abs($iip3) < 100}
    }]]
} -result {0 3 1}

test split-twotone-2 {IIP3 peaks at the equation 22 split} -body {
    set middle [dict get $points 1.0 iip3]
    expr {$middle > [dict get $points 0.7 iip3] && $middle > [dict get $points 1.4 iip3]}
} -result 1

cleanupTests
