source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch twotone]
set corner tt_27
set bench [file join $root benches twotone.sp]
set package [file join $root benches package.sp]
set block_netlist [file join $cases twotone_cubic.spice]

# bench grid and tones
set level -40.0
set low_level -45.0
set step 2e-12
set window_start 30e-9
set window_length 100e-9
set tone 1.0e9
set other_tone 1.01e9
set product 0.99e9

set reading_db 0.05
set hand_db 0.1
set fund_slope_limit 0.01
set im3_slope_limit 0.02

set names {fund_dbm im3_dbm fund_low_dbm im3_low_dbm fund_slope im3_slope iip3_dbm iip3_slope_dbm}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# copy of the bench with each text replaced once; a missing text is an error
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

# a and c of out = a v(in) + c v(in)^3, read from the stand-in block
proc cubic {path} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set pattern "(?n)^bcubic\\s.*v\\s*=\\s*($number)\\*v\\(in\\)\\s*\\+\\s*($number)\\*v\\(in\\)\\*v\\(in\\)\\*v\\(in\\)\\s*$"
    if {![regexp $pattern [read_file $path] -> gain cube]} {
        error "$path has no bcubic line of the form a*v(in) + c*v(in)*v(in)*v(in)"
    }
    return [list $gain $cube]
}

proc figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "the run printed no $name, see [dict get $run log]"
    }
    set value [dict get $figures $name]
    if {![chimatch::check::finite $value]} {
        error "$name of the run is not a number ($value)"
    }
    return $value
}

# wrdata rows (time, v(in), time, v(out_board)) of the window on the 2 ps grid;
# the window is chosen by grid index, because 30 ns is not exact in binary
proc window_samples {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set first [expr {round($::window_start / $::step)}]
    set count [expr {round($::window_length / $::step)}]
    set times {}
    set inputs {}
    set outputs {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {}} {
            continue
        }
        if {[llength $words] != 4} {
            error "$path:$number is not four numbers: '[string trim $line]'"
        }
        foreach word $words {
            if {![chimatch::check::finite $word]} {
                error "$path:$number is not four numbers: '[string trim $line]'"
            }
        }
        lassign $words time input time_again output
        if {$time != $time_again} {
            error "$path:$number holds two different times"
        }
        set index [expr {round($time / $::step)}]
        if {abs($time - $index * $::step) > 1e-3 * $::step} {
            error "$path:$number is off the $::step s grid at $time s"
        }
        if {$index < $first || $index >= $first + $count} {
            continue
        }
        if {$index != $first + [llength $times]} {
            error "$path:$number is out of order at $time s"
        }
        lappend times $time
        lappend inputs $input
        lappend outputs $output
    }
    if {[llength $times] != $count} {
        error "$path holds [llength $times] samples of the window, not $count"
    }
    return [dict create time $times in $inputs out $outputs]
}

# peak amplitude of one frequency by a direct DFT, exact for whole periods in the window
proc amplitude {times values frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    foreach time $times value $values {
        set real [expr {$real + $value * cos($omega * $time)}]
        set imaginary [expr {$imaginary - $value * sin($omega * $time)}]
    }
    return [expr {2 * hypot($real, $imaginary) / [llength $times]}]
}

# peak volts into 50 ohm
proc dbm {amplitude} {
    return [expr {10 * log10($amplitude ** 2 / (2 * 50.0) / 1e-3)}]
}

# cubic response to tones of peak a1 and a2: the tone at a1 with its compression, and 2 f1 - f2
proc cubic_tone {gain cube a1 a2} {
    return [expr {$a1 * ($gain + $cube * (0.75 * $a1 ** 2 + 1.5 * $a2 ** 2))}]
}

proc cubic_product {cube a1 a2} {
    return [expr {0.75 * $cube * $a1 ** 2 * $a2}]
}

# level where the extrapolated IM3 meets the fundamental, referred to the available tone power
proc cubic_intercept {gain cube a1 a2 level} {
    return [expr {$level + 10 * log10($gain / (0.75 * $cube * $a1 * $a2))}]
}

proc compare_level {value expected limit {unit dB}} {
    set difference [expr {$value - $expected}]
    if {abs($difference) <= $limit} {
        return ok
    }
    return [format "%.4f against %.4f, %+.4f %s off" $value $expected $difference $unit]
}

# bench copies and runs, two at a time
set setup_error {}
set runs [dict create]
if {[catch {
    lassign [cubic $block_netlist] gain cube
    set wave_bench [rewrite $bench [file join $folder twotone_wave.sp] [list \
        ".include package.sp\n" ".include $package\n" \
        "  linearize v(out_board)\n" "  linearize v(out_board) v(in)\n" \
        "\nend\n" "\nend\nwrdata twotone_wave.txt v(in) v(out_board)\n"]]
    set short_bench [rewrite $bench [file join $folder twotone_short.sp] [list \
        ".include package.sp\n" ".include $package\n" \
        "echo \"im3_slope = \$&im3_slope\"\n" {}]]
    set plain_run [chimatch::sim::start $bench $block_netlist $corner [file join $folder plain]]
    set wave_run [chimatch::sim::start $wave_bench $block_netlist $corner [file join $folder wave]]
} message]} {
    set setup_error $message
}

proc finish {name run} {
    if {[catch {chimatch::sim::finish $run} result]} {
        dict set ::run_error $name $result
    } else {
        dict set ::runs $name $result
    }
}

set run_error [dict create]
if {$setup_error eq {}} {
    finish plain $plain_run
    if {[catch {chimatch::sim::start $short_bench $block_netlist $corner [file join $folder short]} short_run]} {
        dict set run_error short $short_run
    }
    finish wave $wave_run
    if {![dict exists $run_error short]} {
        finish short $short_run
    }
}

proc ready {name} {
    if {$::setup_error ne {}} {
        error "the two-tone runs did not start: $::setup_error"
    }
    if {[dict exists $::run_error $name]} {
        error "the $name run failed: [dict get $::run_error $name]"
    }
    return [dict get $::runs $name]
}

# second reading and hand values from the -40 dBm transient
set reading_error {}
if {[catch {
    set samples [window_samples [file join [file dirname [dict get [ready wave] log]] twotone_wave.txt]]
    set times [dict get $samples time]
    set in_tone [amplitude $times [dict get $samples in] $tone]
    set in_other [amplitude $times [dict get $samples in] $other_tone]
    set out_tone [amplitude $times [dict get $samples out] $tone]
    set out_product [amplitude $times [dict get $samples out] $product]
    set scale [expr {10 ** (($low_level - $level) / 20.0)}]
    set low_in_tone [expr {$in_tone * $scale}]
    set low_in_other [expr {$in_other * $scale}]
    set reference [dict create \
        fund_dbm [dbm $out_tone] \
        im3_dbm [dbm $out_product] \
        ratio_db [expr {20 * log10([cubic_tone $gain $cube $in_tone $in_other] \
            / [cubic_product $cube $in_tone $in_other])}] \
        iip3_dbm [cubic_intercept $gain $cube $in_tone $in_other $level] \
        fund_low_dbm [dbm [expr {$out_tone * [cubic_tone $gain $cube $low_in_tone $low_in_other] \
            / [cubic_tone $gain $cube $in_tone $in_other]}]] \
        im3_low_dbm [dbm [expr {$out_product * $scale ** 3}]]]
} message]} {
    set reading_error $message
}

proc reference {key} {
    if {$::reading_error ne {}} {
        error "no second reading: $::reading_error"
    }
    return [dict get $::reference $key]
}

# printed table
puts "two-tone case at $corner on [file tail $block_netlist], $low_level and $level dBm per tone at 1.0 and 1.01 GHz"
if {$setup_error ne {}} {
    puts "not run: $setup_error"
}
dict for {name message} $run_error {
    puts "$name run: $message"
}
foreach name {plain wave short} {
    if {[dict exists $runs $name]} {
        puts [format "%-5s run %.1f s" $name [dict get $runs $name seconds]]
    }
}
if {$reading_error ne {}} {
    puts "second reading: $reading_error"
} else {
    puts [format "v(in) at 1.0 GHz %.4f mV peak, at 1.01 GHz %.4f mV peak" \
        [expr {$in_tone * 1e3}] [expr {$in_other * 1e3}]]
}
set layout "%-24s %-11s %-11s %s"
puts [format "\n$layout" figure printed reference source]
foreach {key source} {
    fund_dbm "DFT of v(out_board) at 1.0 GHz"
    im3_dbm "DFT of v(out_board) at 0.99 GHz"
    ratio_db "cubic on the DFT of v(in)"
    iip3_dbm "cubic on the DFT of v(in)"
    fund_low_dbm "fund_dbm, cubic 5 dB lower"
    im3_low_dbm "im3_dbm less 15 dB"
} {
    set printed -
    catch {
        if {$key eq "ratio_db"} {
            set printed [format %.4f [expr {[figure [ready plain] fund_dbm] - [figure [ready plain] im3_dbm]}]]
        } else {
            set printed [format %.4f [figure [ready plain] $key]]
        }
    }
    set expected -
    catch {set expected [format %.4f [reference $key]]}
    puts [format $layout $key $printed $expected $source]
}
foreach {key expected} {fund_slope 1 im3_slope 3 iip3_slope_dbm iip3_dbm} {
    set printed -
    catch {set printed [format %.4f [figure [ready plain] $key]]}
    puts [format $layout $key $printed $expected "the cubic"]
}
puts ""

# helpers

test twotone-1.1 {1 V peak into 50 ohm is 10 dBm} -body {
    format %.4f [dbm 1.0]
} -result 10.0000

test twotone-1.2 {the DFT finds a tone and a product 54 dB below it over the window} -body {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set index 15000} {$index < 65000} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {0.5 * cos(2 * $pi * $tone * $time + 0.3) + 1e-3 * sin(2 * $pi * $product * $time)}]
    }
    list [format %.6f [amplitude $times $values $tone]] [format %.6f [amplitude $times $values $product]] \
        [format %.6f [amplitude $times $values $other_tone]]
} -result {0.500000 0.001000 0.000000}

test twotone-1.3 {the cubic of a1 = a2 compresses by 9/4 c A^2 and makes 3/4 c A^3} -body {
    list [format %.6f [cubic_tone 4.0 500.0 0.01 0.01]] [format %.6f [cubic_product 500.0 0.01 0.01]] \
        [format %.4f [cubic_intercept 4.0 500.0 0.01 0.01 -40.0]]
} -result {0.041125 0.000375 -19.7197}

test twotone-1.4 {the stand-in block gives a = 4 and c = 500} -body {
    cubic $block_netlist
} -result {4 500}

test twotone-1.5 {a run that lacks a figure fails its read} -body {
    figure {figures {fund_dbm -34.0} log ngspice.out} im3_dbm
} -returnCodes error -result {the run printed no im3_dbm, see ngspice.out}

test twotone-1.6 {a wave file with a short row fails} -body {
    window_samples [file join $cases twotone_wave_garbled.txt]
} -returnCodes error -match glob -result {*twotone_wave_garbled.txt:4 is not four numbers*}

test twotone-1.7 {a wave file that ends before the window fails} -body {
    window_samples [file join $cases twotone_wave_short.txt]
} -returnCodes error -match glob -result {*twotone_wave_short.txt holds 0 samples of the window, not 50000}

test twotone-1.8 {a missing wave file fails} -body {
    window_samples [file join $folder nosuch.txt]
} -returnCodes error -match glob -result {*nosuch.txt is missing}

test twotone-1.9 {the level comparison reports the offset} -body {
    list [compare_level -34.04 -34.0 0.05] [compare_level -34.06 -34.0 0.05]
} -result {ok {-34.0600 against -34.0000, -0.0600 dB off}}

# runs

test twotone-2.1 {the bench prints every figure on the stand-in block} -body {
    set run [ready plain]
    foreach name $names {
        figure $run $name
    }
    llength $names
} -result 8

test twotone-2.2 {the copy that writes the waves prints the same figures} -body {
    set result ok
    foreach name $names {
        if {[figure [ready wave] $name] != [figure [ready plain] $name]} {
            set result "$name differs"
        }
    }
    set result
} -result ok

test twotone-2.3 {a bench copy without the im3_slope line fails the read of im3_slope} -body {
    figure [ready short] im3_slope
} -returnCodes error -match glob -result {the run printed no im3_slope, see *short/ngspice.out}

# second reading

test twotone-3.1 "fund_dbm within $reading_db dB of the DFT of v(out_board) at 1.0 GHz" -body {
    compare_level [figure [ready plain] fund_dbm] [reference fund_dbm] $reading_db
} -result ok

test twotone-3.2 "im3_dbm within $reading_db dB of the DFT of v(out_board) at 0.99 GHz" -body {
    compare_level [figure [ready plain] im3_dbm] [reference im3_dbm] $reading_db
} -result ok

# hand calculation

test twotone-4.1 "fund_dbm - im3_dbm within $hand_db dB of the cubic on v(in)" -body {
    set run [ready plain]
    compare_level [expr {[figure $run fund_dbm] - [figure $run im3_dbm]}] [reference ratio_db] $hand_db
} -result ok

test twotone-4.2 "iip3_dbm within $hand_db dB of the intercept of the cubic" -body {
    compare_level [figure [ready plain] iip3_dbm] [reference iip3_dbm] $hand_db
} -result ok

test twotone-4.3 "fund_low_dbm within $hand_db dB of the reading at $level dBm scaled by the cubic" -body {
    compare_level [figure [ready plain] fund_low_dbm] [reference fund_low_dbm] $hand_db
} -result ok

test twotone-4.4 "im3_low_dbm within $hand_db dB of the reading at $level dBm less 15 dB" -body {
    compare_level [figure [ready plain] im3_low_dbm] [reference im3_low_dbm] $hand_db
} -result ok

# slopes through both levels

test twotone-5.1 "fund_slope within $fund_slope_limit of 1" -body {
    compare_level [figure [ready plain] fund_slope] 1.0 $fund_slope_limit dB/dB
} -result ok

test twotone-5.2 "im3_slope within $im3_slope_limit of 3" -body {
    compare_level [figure [ready plain] im3_slope] 3.0 $im3_slope_limit dB/dB
} -result ok

test twotone-5.3 "iip3_slope_dbm within $hand_db dB of iip3_dbm" -body {
    set run [ready plain]
    compare_level [figure $run iip3_slope_dbm] [figure $run iip3_dbm] $hand_db
} -result ok

cleanupTests
