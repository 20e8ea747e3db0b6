source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch pathtone]
set corner tt_27
set level -40
set tones {1.0e9 1.01e9}
set paths {both cs cg}
set bench [file join $cases pathtone_bench.sp]
set block_netlist [file join $root build netlist chimatch_lna.spice]

# against the prediction
set db_tolerance 2.0
set degree_tolerance 30.0

# against the hand calculation of the polynomial block
set extraction_db 0.1
set extraction_degrees 1.0

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# copy of the netlist with each text replaced once; a missing text is an error
proc rewrite {source target replacements} {
    set text [read_file $source]
    foreach {from to} $replacements {
        set at [string first $from $text]
        if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
            error "'$from' does not occur exactly once in $source"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    write_file $target $text
    return $target
}

# phasors {re im}, cosine reference
proc phasor {run name} {
    set figures [dict get $run figures]
    set value {}
    foreach part {re im} {
        if {![dict exists $figures ${name}_$part]} {
            error "the run printed no ${name}_$part, see [dict get $run log]"
        }
        lappend value [dict get $figures ${name}_$part]
    }
    return $value
}

proc checked {value what} {
    if {[llength $value] != 2} {
        error "$what is not a phasor {re im}: '$value'"
    }
    foreach part $value {
        if {![string is double -strict $part] || [catch {expr {abs(double($part))}} size] || $size == Inf} {
            error "$what is not a phasor {re im}: '$value'"
        }
    }
    if {[lindex $value 0] == 0 && [lindex $value 1] == 0} {
        error "$what is zero, so it has no level or phase"
    }
    return $value
}

proc magnitude {value {what phasor}} {
    lassign [checked $value $what] re im
    return [expr {hypot($re, $im)}]
}

proc degrees {value {what phasor}} {
    lassign [checked $value $what] re im
    return [expr {atan2($im, $re) * 180 / acos(-1)}]
}

proc dbv {value {what phasor}} {
    return [expr {20 * log10([magnitude $value $what])}]
}

# peak phasor at out into the 50 ohm load
proc dbm {value {what phasor}} {
    return [expr {10 * log10([magnitude $value $what] ** 2 / (2 * 50.0) / 1e-3)}]
}

proc iip3 {level fundamental im3} {
    return [chimatch::check::iip3 $level [dbm $fundamental fundamental] [dbm $im3 im3]]
}

proc phase_difference {a b} {
    set difference [expr {fmod($a - $b, 360.0)}]
    if {$difference > 180} {set difference [expr {$difference - 360}]}
    if {$difference <= -180} {set difference [expr {$difference + 360}]}
    return $difference
}

proc compare {measured predicted db_limit degree_limit} {
    set level [expr {[dbv $measured measured] - [dbv $predicted predicted]}]
    set phase [phase_difference [degrees $measured] [degrees $predicted]]
    if {abs($level) <= $db_limit && abs($phase) <= $degree_limit} {
        return ok
    }
    return [format "%+.2f dB and %+.1f degrees off" $level $phase]
}

proc compare_level {measured predicted limit} {
    set level [expr {$measured - $predicted}]
    if {abs($level) <= $limit} {
        return ok
    }
    return [format "%+.2f dB off" $level]
}

proc predicted {products which key} {
    if {![dict exists $products $key]} {
        error "the prediction for $which has no $key"
    }
    return [checked [dict get $products $key] "predicted $key of $which"]
}

# complex arithmetic of the hand calculation
proc add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc scale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

proc conjugate {a} {
    return [list [lindex $a 0] [expr {-[lindex $a 1]}]]
}

proc rotate {angle} {
    return [list [expr {cos($angle)}] [expr {sin($angle)}]]
}

proc capacitor {c f} {
    return [list 0.0 [expr {-1 / (2 * acos(-1) * $f * $c)}]]
}

proc times {args} {
    set product {1.0 0.0}
    foreach factor $args {
        set product [chimatch::paths::multiply $product $factor]
    }
    return $product
}

proc over {a b} {
    return [chimatch::paths::divide $a $b "divisor"]
}

# netlist copies and the runs, all at once
set runs [dict create]
set setup_error {}
if {[catch {
    if {![file readable $block_netlist]} {
        error "$block_netlist is missing, run make netlist"
    }
    set netlist [file join $folder chimatch_lna.spice]
    file copy $block_netlist $netlist
    # CG path alone, with C3 and C4 returned to the sources of M3 and M4
    set cg_netlist [rewrite $netlist [file join $folder chimatch_lna_cg.spice] {
        {XC3 in g3 } {XC3 vss g3 }
        {XC4 in g4 } {XC4 vdd g4 }
    }]
    # CS path alone, with d2 held at AC ground
    set cs_netlist [rewrite $netlist [file join $folder chimatch_lna_cs.spice] [list \
        ".subckt chimatch_lna in out vdd vss\n" \
        ".subckt chimatch_lna in out vdd vss\nchold d2 vss 1u\n"]]
    dict set runs both [chimatch::sim::start $bench $netlist $corner [file join $folder both]]
    dict set runs cs [chimatch::sim::start $bench $cs_netlist $corner [file join $folder cs]]
    dict set runs cg [chimatch::sim::start $bench $cg_netlist $corner [file join $folder cg]]
} message]} {
    set setup_error $message
}

set polynomial_netlist [file join $cases pathtone_polynomial.spice]
set polynomial_error {}
if {[catch {chimatch::sim::start $bench $polynomial_netlist $corner [file join $folder polynomial]} polynomial_run]} {
    set polynomial_error $polynomial_run
}
set garbled_result {}
if {[catch {chimatch::sim::start [file join $cases pathtone_garbled.sp] $polynomial_netlist $corner \
        [file join $folder garbled]} garbled_run]} {
    set garbled_result [list failed $garbled_run]
}

# the prediction, while ngspice runs
set products [dict create]
set prediction_error [dict create]
if {[catch {chimatch::predict::block $corner} prediction]} {
    foreach which $paths {
        dict set prediction_error $which "no DC prediction at $corner: $prediction"
    }
} else {
    foreach which $paths {
        if {[catch {chimatch::response::intermod $prediction paths $which package none level_dbm $level} result]} {
            dict set prediction_error $which $result
        } else {
            dict set products $which $result
        }
    }
}

# each run waits for its own end, so that one failure does not hide the others
set measured [dict create]
set run_error [dict create]
foreach which [dict keys $runs] {
    if {[catch {chimatch::sim::finish [dict get $runs $which]} result]} {
        dict set run_error $which $result
    } else {
        dict set measured $which $result
    }
}
if {$polynomial_error eq {} && [catch {chimatch::sim::finish $polynomial_run} polynomial]} {
    set polynomial_error $polynomial
}
if {$garbled_result eq {}} {
    if {[catch {chimatch::sim::finish $garbled_run} message]} {
        set garbled_result [list failed $message]
    } else {
        set garbled_result [list passed {}]
    }
}

proc ready {which} {
    if {$::setup_error ne {}} {
        error "the path two-tone runs did not start: $::setup_error"
    }
    if {[dict exists $::run_error $which]} {
        error "the $which run failed: [dict get $::run_error $which]"
    }
    return [dict get $::measured $which]
}

proc prediction {which} {
    if {[dict exists $::prediction_error $which]} {
        error "no prediction for $which: [dict get $::prediction_error $which]"
    }
    return [dict get $::products $which]
}

# printed table
proc figure_of {which key source} {
    if {$source eq "measured"} {
        return [phasor [ready $which] $key]
    }
    return [predicted [prediction $which] $which $key]
}

proc cells {which key unit source} {
    if {[catch {
        if {$key eq "iip3"} {
            set value [iip3 $::level [figure_of $which fundamental $source] [figure_of $which im3 $source]]
            set result [list [format %.2f $value] {}]
        } else {
            set value [figure_of $which $key $source]
            set result [list [format %.2f [$unit $value]] [format %.1f [degrees $value]]]
        }
    }]} {
        return {- -}
    }
    return $result
}

puts "path two-tone case at $corner, $level dBm per tone at 1.0 and 1.01 GHz, 50 ohm source and load"
if {$setup_error ne {}} {
    puts "not run: $setup_error"
}
foreach which $paths {
    if {[dict exists $run_error $which]} {
        puts "$which run: [dict get $run_error $which]"
    } elseif {[dict exists $measured $which]} {
        set run [dict get $measured $which]
        puts [format "%-5s run %.1f s, v(in) at 1.0 GHz %.2f dBV peak, %.1f degrees" $which \
            [dict get $run seconds] [dbv [phasor $run in]] [degrees [phasor $run in]]]
    }
    if {[dict exists $prediction_error $which]} {
        puts "$which prediction: [dict get $prediction_error $which]"
    }
}
set layout "%-5s %-28s %-9s %-9s %-9s %-9s"
puts [format "\n$layout" path figure measured degrees predicted degrees]
foreach which $paths {
    foreach {key title unit} {
        im3 "IM3 at out (dBm)" dbm
        fundamental "fundamental at out (dBm)" dbm
        iip3 "IIP3 (dBm)" dbm
        d3_difference "d3 at 10 MHz (dBV peak)" dbv
        d3_double "d3 at 2 GHz (dBV peak)" dbv
    } {
        puts [format $layout $which $title {*}[cells $which $key $unit measured] \
            {*}[cells $which $key $unit predicted]]
    }
}
puts ""

# helpers

test pathtone-1.1 {1 V peak into 50 ohm is 10 dBm at 0 degrees} -body {
    list [format %.4f [dbm {1.0 0.0}]] [format %.4f [degrees {1.0 0.0}]]
} -result {10.0000 0.0000}

test pathtone-1.2 {a negative imaginary part lags by 90 degrees} -body {
    list [format %.4f [dbm {0.0 -1.0}]] [format %.4f [degrees {0.0 -1.0}]] [format %.4f [dbv {0.0 -0.1}]]
} -result {10.0000 -90.0000 -20.0000}

test pathtone-1.3 {IIP3 from -10 dBm of fundamental and -70 dBm of IM3 at -40 dBm per tone} -body {
    format %.4f [iip3 -40.0 {0.1 0.0} {0.0 1e-4}]
} -result -10.0000

test pathtone-1.4 {IIP3 with fundamental and IM3 swapped falls 60 dB lower} -body {
    format %.4f [iip3 -40.0 {0.0 1e-4} {0.1 0.0}]
} -result -70.0000

test pathtone-1.5 {a garbled phasor fails} -body {
    dbm {1.0 x}
} -returnCodes error -match glob -result {*not a phasor {re im}*}

test pathtone-1.6 {a phasor of one number fails} -body {
    degrees {1.0}
} -returnCodes error -match glob -result {*not a phasor {re im}*}

test pathtone-1.7 {a zero phasor has no level} -body {
    dbv {0.0 0.0}
} -returnCodes error -match glob -result {*is zero*}

foreach {name offset expected} {1 1.99 ok 2 2.01 {+2.01 dB and +0.0 degrees off}
        3 -1.99 ok 4 -2.01 {-2.01 dB and +0.0 degrees off}} {
    test pathtone-1.12.$name "a measured level $offset dB from the prediction" -body {
        compare [list [expr {10 ** ($offset / 20.0)}] 0.0] {1.0 0.0} $db_tolerance $degree_tolerance
    } -result $expected
}

foreach {name first second expected} {
    1 29.9 0.0 ok 2 30.1 0.0 {* dB and +30.1 degrees off}
    3 -29.9 0.0 ok 4 -30.1 0.0 {* dB and -30.1 degrees off}
    5 179.0 -179.0 ok 6 -179.0 179.0 ok
    7 179.0 -150.0 {* dB and -31.0 degrees off} 8 -150.0 179.0 {* dB and +31.0 degrees off}
    9 350.0 -5.0 ok 10 725.0 0.0 ok
} {
    test pathtone-1.13.$name "phase $first degrees against $second degrees, modulo 360" -body {
        set angle [expr {$first * acos(-1) / 180}]
        set reference [expr {$second * acos(-1) / 180}]
        compare [list [expr {cos($angle)}] [expr {sin($angle)}]] \
            [list [expr {cos($reference)}] [expr {sin($reference)}]] $db_tolerance $degree_tolerance
    } -match glob -result $expected
}

foreach {name value expected} {1 -10.01 ok 2 -9.99 ok 3 -7.99 {+2.01 dB off} 4 -12.01 {-2.01 dB off}
        5 -8.01 ok 6 -11.99 ok} {
    test pathtone-1.14.$name "IIP3 of $value dBm against -10 dBm" -body {
        compare_level $value -10.0 $db_tolerance
    } -result $expected
}

test pathtone-1.9 {a prediction without a product fails} -body {
    predicted {fundamental {1.0 0.0}} cs im3
} -returnCodes error -result {the prediction for cs has no im3}

test pathtone-1.10 {a garbled predicted phasor fails} -body {
    predicted {im3 {1.0 nan}} cg im3
} -returnCodes error -match glob -result {predicted im3 of cg is not a phasor*}

test pathtone-1.11 {a run that lacks a figure fails and names it} -body {
    phasor {figures {in_re 1.0} log ngspice.out} in
} -returnCodes error -result {the run printed no in_im, see ngspice.out}

# runs that fail

test pathtone-2.1 {a garbled deck that prints no figure fails} -body {
    lassign $garbled_result outcome message
    if {$outcome ne "failed"} {
        error "the garbled deck passed"
    }
    error $message
} -returnCodes error -match glob -result {*pathtone_garbled.sp printed no figure}

test pathtone-2.2 {a missing netlist fails before ngspice starts} -body {
    chimatch::sim::start $bench [file join $cases nosuch.spice] $corner [file join $folder missing]
} -returnCodes error -match glob -result {*nosuch.spice is missing}

test pathtone-2.3 {a run that outlasts its polls fails and is stopped} -body {
    set run [chimatch::sim::start $bench $polynomial_netlist $corner [file join $folder stopped]]
    set code [catch {chimatch::sim::finish $run 1 10} message]
    set pid [string trim [read_file [file join $folder stopped pid]]]
    list $code $message [file exists /proc/$pid]
} -match glob -result {1 {ngspice did not finish * within 1 polls of 10 ms} 0}

test pathtone-2.4 {an unknown corner fails} -body {
    chimatch::sim::start $bench $polynomial_netlist nocorner [file join $folder nocorner]
} -returnCodes error -match glob -result {unknown corner nocorner*}

# extraction against the polynomial block: d3 = a1 x + a2 x^2 + a3 x^3 of the input x delayed by
# 2.3 ns, coupled to out by 3.1831 pF, with 1 Mohm from out to ground

set a1 4.0
set a2 50.0
set a3 -2000.0
set delay 2.3e-9
set block 100e-9
set emf [expr {sqrt(8 * 50 * 1e-3 * 10 ** ($level / 10.0))}]
lassign $tones f1 f2
foreach {name f} [list 1 $f1 2 $f2 im3 [expr {2 * $f1 - $f2}]] {
    set source($name) [over [list [expr {$emf * 50}] 0.0] [add {100.0 0.0} [capacitor $block $f]]]
    set late($name) [times $source($name) [rotate [expr {-2 * acos(-1) * $f * $delay}]]]
    set load [add {50.0 0.0} [capacitor $block $f]]
    set out [over [scale $load 1e6] [add $load {1e6 0.0}]]
    set coupling($name) [over $out [add $out [capacitor 3.1831e-12 $f]]]
}
set x1 $late(1)
set x2 $late(2)
set power [expr {0.75 * [magnitude $x1] ** 2 + 1.5 * [magnitude $x2] ** 2}]
set hand [dict create \
    in $source(1) \
    fundamental [times [add [scale $x1 $a1] [scale $x1 [expr {$a3 * $power}]]] $coupling(1)] \
    im3 [times [scale [times $x1 $x1 [conjugate $x2]] [expr {0.75 * $a3}]] $coupling(im3)] \
    d3_difference [scale [times $x2 [conjugate $x1]] $a2] \
    d3_double [scale [times $x1 $x1] [expr {$a2 / 2}]]]

foreach key {in fundamental im3 d3_difference d3_double} {
    test pathtone-3.$key "$key of the polynomial block within $extraction_db dB and $extraction_degrees degrees" -body {
        if {$polynomial_error ne {}} {
            error "the polynomial run failed: $polynomial_error"
        }
        compare [phasor $polynomial $key] [dict get $hand $key] $extraction_db $extraction_degrees
    } -result ok
}

test pathtone-3.window {every run integrates over exactly 50000 points of 2 ps} -body {
    if {$polynomial_error ne {}} {
        error "the polynomial run failed: $polynomial_error"
    }
    set counts [list [format %.3f [dict get $polynomial figures points]]]
    foreach which $paths {
        if {[catch {format %.3f [dict get [ready $which] figures points]} count]} {
            set count "none ($count)"
        }
        lappend counts $count
    }
    set counts
} -result {50000.000 50000.000 50000.000 50000.000}

test pathtone-3.iip3 "IIP3 of the polynomial block within $extraction_db dB" -body {
    if {$polynomial_error ne {}} {
        error "the polynomial run failed: $polynomial_error"
    }
    set run_iip3 [iip3 $level [phasor $polynomial fundamental] [phasor $polynomial im3]]
    compare_level $run_iip3 [iip3 $level [dict get $hand fundamental] [dict get $hand im3]] $extraction_db
} -result ok

# the block against the prediction

foreach which $paths {
    foreach {key title} {im3 "IM3 at out" d3_difference "d3 tone at f2 - f1" d3_double "d3 tone at 2 f1"} {
        test pathtone-4.$which.$key "$which: $title within $db_tolerance dB and $degree_tolerance degrees of the prediction" -body {
            set run [ready $which]
            compare [phasor $run $key] [predicted [prediction $which] $which $key] \
                $db_tolerance $degree_tolerance
        } -result ok
    }
    test pathtone-4.$which.iip3 "$which: IIP3 within $db_tolerance dB of the prediction" -body {
        set run [ready $which]
        set predicted_products [prediction $which]
        compare_level [iip3 $level [phasor $run fundamental] [phasor $run im3]] \
            [iip3 $level [predicted $predicted_products $which fundamental] [predicted $predicted_products $which im3]] \
            $db_tolerance
    } -result ok
}

cleanupTests
