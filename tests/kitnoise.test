source [file join [file dirname [file normalize [info script]]] common.tcl]

# the kit's resistor models in ngspice's .noise, against 4kTR at 27 C
proc resistor_noise {} {
    set kit [chimatch::require_kit sky130A]
    set run [scratch kitnoise]
    set deck [string map [list {{kit}} $kit] [read_file [file join $::cases kitnoise_resistors.sp]]]
    set handle [open [file join $run deck.sp] w]
    puts $handle $deck
    close $handle
    set here [pwd]
    cd $run
    set output [exec ngspice -b deck.sp 2>@1]
    cd $here
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    foreach name {r_xhigh r_high s_xhigh s_high} {
        if {![dict exists $figures $name]} {
            error "the resistor noise run printed no $name"
        }
    }
    return $figures
}

set figures [resistor_noise]
set fourkt [expr {4 * 1.380649e-23 * 300.15}]

test kitnoise-high-1 {res_high_po has the thermal noise of its resistance within 10 %} -body {
    set ratio [expr {[dict get $figures s_high] / ($fourkt * [dict get $figures r_high])}]
    expr {abs($ratio - 1) < 0.1 ? "ok" : "noise over 4kTR is $ratio"}
} -result ok

# ngspice gives res_xhigh_po noise only at its two end resistors, so every bench
# that reads NF leaves out the noise of the block's res_xhigh_po bodies
test kitnoise-xhigh-1 {res_xhigh_po has the thermal noise of its resistance within 10 %} -body {
    set ratio [expr {[dict get $figures s_xhigh] / ($fourkt * [dict get $figures r_xhigh])}]
    expr {abs($ratio - 1) < 0.1 ? "ok" : "noise over 4kTR is $ratio"}
} -result ok

cleanupTests
