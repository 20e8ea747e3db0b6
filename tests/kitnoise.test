source [file join [file dirname [file normalize [info script]]] common.tcl]

# the kit's resistor models in .noise against 4kTR at 27 C, through the project's run path
set fourkt [expr {4 * 1.380649e-23 * 300.15}]
set bench [file join $cases kitnoise_bench.sp]
set netlist [file join $cases empty_netlist.spice]
set result [chimatch::sim::run $bench $netlist tt_27 [file join [scratch kitnoise] run]]
set figures [dict get $result figures]

proc ratio {figures name} {
    foreach key [list r_$name s_$name] {
        if {![dict exists $figures $key]} {
            error "the resistor noise run printed no $key"
        }
    }
    expr {[dict get $figures s_$name] / ($::fourkt * [dict get $figures r_$name])}
}

foreach {name model} {
    xhigh35 res_xhigh_po_0p35
    xhigh69 res_xhigh_po_0p69
    high141 res_high_po_1p41
    high573 res_high_po_5p73
    generic res_generic_po
} {
    test kitnoise-$name "$model has the thermal noise of its resistance within 10 %" -body {
        set value [ratio $figures $name]
        expr {abs($value - 1) < 0.1 ? "ok" : "noise over 4kTR is $value"}
    } -result ok
}

test kitnoise-folder-1 {the run folder holds the project's .spiceinit} -body {
    split [string trim [read_file [file join $::root build test kitnoise run .spiceinit]]] \n
} -result {{set enable_noisy_r} {set ngbehavior=hsa} {set num_threads=1}}

# without the line, ngspice makes the voltage-dependent body of res_xhigh_po a
# behavioural resistor with no noise, and only its two end resistors are noisy
test kitnoise-without-1 {without enable_noisy_r the body of res_xhigh_po is nearly noiseless} -body {
    set folder [scratch kitnoise_without]
    file delete [file join $folder .spiceinit]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [chimatch::sim::deck $bench $netlist [chimatch::sim::corner tt_27]]
    close $handle
    set here [pwd]
    cd $folder
    set output [exec ngspice -b deck.sp 2>@1]
    cd $here
    set plain [dict create]
    foreach {-> key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set plain $key $value
    }
    list [expr {[ratio $plain xhigh35] < 0.01}] [expr {abs([ratio $plain high573] - 1) < 0.1}]
} -result {1 1}

cleanupTests
