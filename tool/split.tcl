namespace eval ::chimatch::split {}

# a and b are the gains from in to the gates of M6 (d2) and M5 (d3), b as a
# magnitude; k5 and k6 are the third-order coefficients d3id/6 of M5 and M6
proc ::chimatch::split::aip3 {args} {
    set values [::chimatch::arguments aip3 $args {
        a nonnegative b positive gm5 positive gm6 positive k5 any k6 any rl positive}]
    dict with values {}
    set x [expr {$rl * ($gm5 * $b + $gm6 * $a)}]
    set y [expr {1 + $gm6 * $rl}]
    set first [expr {$x / $y}]
    set third [expr {$rl * ($k6 * ($a * $y - $x) ** 3 + $k5 * $b ** 3 * $y ** 3) / $y ** 4}]
    if {$third == 0} {
        ::chimatch::fail "aip3: the third-order terms of M5 and M6 cancel, so AIP3 is unbounded"
    }
    return [expr {sqrt(4.0 / 3.0 * abs($first / $third))}]
}

# the candidate a of greatest AIP3; the first of equal ones wins
proc ::chimatch::split::greatest {args} {
    set values [::chimatch::arguments greatest $args {
        candidates list b positive gm5 positive gm6 positive k5 any k6 any rl positive}]
    dict with values {}
    set best {}
    foreach a $candidates {
        set value [aip3 a $a b $b gm5 $gm5 gm6 $gm6 k5 $k5 k6 $k6 rl $rl]
        if {$best eq {} || $value > [dict get $best aip3]} {
            set best [dict create a [expr {double($a)}] aip3 $value]
        }
    }
    return $best
}

proc ::chimatch::split::describe {a b gm5 gm6 rl} {
    return [dict create a $a ratio [expr {$a / $b}] \
        share [expr {$gm6 * $a / ($gm5 * $b + $gm6 * $a)}] \
        of_cancelling [expr {$a / ($gm5 * $rl * $b)}]]
}

# the reference paper's IIP3-optimal a, reported only
proc ::chimatch::split::optimal {args} {
    set values [::chimatch::arguments optimal $args {b positive gm5 positive gm6 positive rl positive}]
    dict with values {}
    set a [expr {2 * $rl * $gm5 * $b / (3 + $gm6 * $rl)}]
    return [describe $a $b $gm5 $gm6 $rl]
}

# a at which M6's gate and source move together, so that M2's noise cancels
proc ::chimatch::split::cancelling {args} {
    set values [::chimatch::arguments cancelling $args {b positive gm5 positive gm6 positive rl positive}]
    dict with values {}
    return [describe [expr {$gm5 * $rl * $b}] $b $gm5 $gm6 $rl]
}
