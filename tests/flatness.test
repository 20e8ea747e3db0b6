source [file join [file dirname [file normalize [info script]]] common.tcl]

set netlist [file join $root build netlist chimatch_lna.spice]
set folder [scratch flatness]

# the sp bench and the plain .ac deck, two ngspice runs at once
set runs [list \
    [chimatch::sim::start [file join $root benches sp.sp] $netlist tt_27 [file join $folder bench]] \
    [chimatch::sim::start [file join $cases flatness_ac.sp] $netlist tt_27 [file join $folder ac]]]
lassign [lmap run $runs {chimatch::sim::finish $run}] bench ac
set bench_log [dict get $bench log]
set ac_log [dict get $ac log]
interp alias {} figure {} chimatch::crosscheck::figure

proc within {difference bound} {
    expr {abs($difference) <= $bound ? "held" : [format "off by %+.4f dB" $difference]}
}

test flatness-1 {the bench's S21 flatness is within 0.05 dB of the greatest less the least S21 of .ac} -body {
    within [expr {[figure $bench_log s21_flatness_db] - [figure $ac_log s21_flatness_db]}] 0.05
} -result held

test flatness-2 {the bench's least S21 is within 0.05 dB of the least S21 of .ac} -body {
    within [expr {[figure $bench_log s21_min_db] - [figure $ac_log s21_least_db]}] 0.05
} -result held

test flatness-3 {a figure that the log does not print fails the reader} -body {
    figure $ac_log s21_min_db
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */ac/ngspice.out prints no s21_min_db}

puts "S21 at tt_27, schematic netlist, 0.1 to 1.2 GHz"
puts [format "sp bench:  least %.4f dB, flatness %.4f dB" \
    [figure $bench_log s21_min_db] [figure $bench_log s21_flatness_db]]
puts [format ".ac deck:  least %.4f dB, greatest %.4f dB, flatness %.4f dB\n" \
    [figure $ac_log s21_least_db] [figure $ac_log s21_greatest_db] [figure $ac_log s21_flatness_db]]

cleanupTests
