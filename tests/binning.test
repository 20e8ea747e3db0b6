source [file join [file dirname [file normalize [info script]]] common.tcl]

# the schematic writes M1 as one instance of four 2 um fingers and the layout
# draws four separate fingers; ngspice must pick one model bin for both
set bench [file join $cases bin_fingers.sp]
set netlist [file join $cases bin_fingers.spice]

proc currents {name bench corner lines} {
    set folder [scratch binning_$name]
    set figures [dict get [chimatch::sim::run $bench $::netlist $corner [file join $folder run] $lines] figures]
    foreach name {drawn_id fingers_id} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]
                || [dict get $figures $name] <= 0} {
            error "the run at $corner printed no current $name"
        }
    }
    return [list [dict get $figures drawn_id] [dict get $figures fingers_id]]
}

proc difference {pair} {
    lassign $pair drawn fingers
    expr {abs($drawn / $fingers - 1)}
}

set without_hsa [lsearch -all -inline -not -exact [chimatch::sim::init_lines] {set ngbehavior=hsa}]

foreach corner {tt_27 ff_m20} {
    test binning-hsa-$corner "with the project's lines the nf = 4 instance draws the current of four fingers at $corner" -body {
        set pair [currents hsa_$corner $bench $corner {}]
        expr {[difference $pair] < 0.001 ? "ok" : "drawn and fingers differ: $pair"}
    } -result ok

    # an ngspice error stops chimatch::sim::run, so this case cannot pass by an abort
    test binning-without-$corner "without ngbehavior=hsa the nf = 4 instance takes another bin at $corner" -body {
        set pair [currents without_$corner $bench $corner $without_hsa]
        expr {[difference $pair] > 0.05 ? "ok" : "drawn and fingers agree: $pair"}
    } -result ok
}

test binning-lines-1 {the lines without hsa keep resistor noise} -body {
    set without_hsa
} -result {{set enable_noisy_r} {set num_threads=1}}

test binning-missing-1 {a run that prints no current fails} -body {
    currents missing [file join $cases bench_divider.sp] tt_27 {}
} -returnCodes error -match glob -result {*printed no current drawn_id}

cleanupTests
