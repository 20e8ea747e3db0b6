source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch noisebench]
set pi [expr {acos(-1)}]
set tolerance 0.01

# the noise bench as committed, with a 50 ohm shunt behind a noiseless buffer as
# the block; the buffer's stiff output keeps the load's own noise off out_board,
# which the bench counts in its total
set runs [dict create]
foreach corner {tt_27 ss_80} {
    dict set runs $corner [chimatch::sim::start [file join $root benches noise.sp] \
        [file join $cases noise_shunt.spice] $corner [file join $folder $corner]]
}
dict for {corner run} $runs {
    dict set runs $corner [chimatch::sim::finish $run]
}

# NF of the shunt at the circuit temperature against a 290 K source, through the
# package's input bond wire (1 nH, 0.1 ohm) and DC block (100 nF):
# F = 1 + T/T0 (Rbond/Rs + |Zs|^2/(Rs Rshunt)), with Zs the source seen at in
proc formula_nf {corner frequency} {
    set ratio [expr {([dict get [chimatch::sim::corner $corner] temp] + 273.15) / 290.0}]
    set w [expr {2 * $::pi * $frequency}]
    set reactance [expr {$w * 1e-9 - 1 / ($w * 100e-9)}]
    set factor [expr {1 + $ratio * (0.1 / 50 + (50.1 ** 2 + $reactance ** 2) / (50.0 * 50.0))}]
    return [expr {10 * log10($factor)}]
}

# the project's log reader, which fails on a figure that is missing, repeated or not finite
proc bench_nf {corner name} {
    return [chimatch::crosscheck::figure [dict get $::runs $corner log] $name]
}

proc compare {corner name frequency} {
    set measured [bench_nf $corner $name]
    set expected [formula_nf $corner $frequency]
    set difference [expr {$measured - $expected}]
    expr {abs($difference) <= $::tolerance ? "held"
        : [format "%s %.4f dB against %.4f dB from the formula (%+.4f dB)" $name $measured $expected $difference]}
}

puts "noise bench with a 50 ohm shunt as the block"
foreach corner [dict keys $runs] {
    puts [format "%-7s nf_200m_db %.4f (formula %.4f)   nf_max_db %.4f (formula at 1.2 GHz %.4f)" $corner \
        [bench_nf $corner nf_200m_db] [formula_nf $corner 0.2e9] \
        [bench_nf $corner nf_max_db] [formula_nf $corner 1.2e9]]
}
puts ""

test noisebench-1 "NF at 0.2 GHz at 27 C within $tolerance dB of the formula" -body {
    compare tt_27 nf_200m_db 0.2e9
} -result held

test noisebench-2 "greatest NF at 27 C within $tolerance dB of the formula at 1.2 GHz" -body {
    compare tt_27 nf_max_db 1.2e9
} -result held

test noisebench-3 "NF at 0.2 GHz at 80 C within $tolerance dB of the formula" -body {
    compare ss_80 nf_200m_db 0.2e9
} -result held

test noisebench-4 "greatest NF at 80 C within $tolerance dB of the formula at 1.2 GHz" -body {
    compare ss_80 nf_max_db 1.2e9
} -result held

cleanupTests
