source [file join [file dirname [file normalize [info script]]] common.tcl]

test op-parse-1 {transistors are found through the hierarchy, continuation lines included} -body {
    set circuits [chimatch::op::subcircuits [file join $cases nested_netlist.spice]]
    chimatch::op::transistors $circuits chimatch_lna
} -result {{xm1 sky130_fd_pr__nfet_01v8} {xai.xm7 sky130_fd_pr__pfet_01v8}}

test op-parse-2 {labels join the instance path without the x prefixes} -body {
    list [chimatch::op::label xm1] [chimatch::op::label xai.xm7]
} -result {m1 ai_m7}

test op-parse-2b {an extracted finger keeps its x before a digit} -body {
    list [chimatch::op::label x12] [chimatch::op::label xai.x3]
} -result {x12 ai_x3}

test op-parse-3 {a missing netlist fails} -body {
    chimatch::op::subcircuits [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*netlist*is missing}

test op-parse-4 {a netlist without the block fails} -body {
    set circuits [chimatch::op::subcircuits [file join $cases nested_netlist.spice]]
    chimatch::op::transistors $circuits other_block
} -returnCodes error -match glob -result {*no subcircuit other_block*}

test op-table-1 {a block without a transistor fails} -body {
    chimatch::op::table [file join $cases no_transistor_netlist.spice] tt_27 [scratch optable1]
} -returnCodes error -match glob -result {*no transistor*}

# the diode is the only load on the supply, so its drain current is the supply current
test op-table-2 {drain current in uA agrees with the supply current in mA} -body {
    set tablefile [chimatch::op::table [file join $cases tiny_netlist.spice] tt_27 [scratch optable2]]
    set handle [open $tablefile]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set row [split [lindex $lines 1] \t]
    regexp {supply current\t([0-9.eE+-]+) mA} [lindex $lines end-2] -> idd
    set id [lindex $row 2]
    list [lindex $row 0] [lindex $row 1] [expr {abs($id / ($idd * 1000.0) - 1) < 1e-3}] [expr {$id > 100}]
} -result {m1 nfet_01v8 1 1}

# gate and drain are both on the supply, so d(id)/d(vdd) is gm + gds, less about
# 5 % that the device's own series resistance takes
test op-table-3 {gm and gds agree with the slope of a second simulation} -body {
    set tablefile [chimatch::op::table [file join $cases tiny_netlist.spice] tt_27 [scratch optable3]]
    set handle [open $tablefile]
    set row [split [lindex [split [read $handle] \n] 1] \t]
    close $handle
    set result [chimatch::sim::run [file join $cases bench_slope.sp] [file join $cases tiny_netlist.spice] tt_27 [scratch optable3slope]]
    set slope [dict get $result figures slope_ms]
    set sum [expr {[lindex $row 3] + [lindex $row 5]}]
    expr {abs($sum / $slope - 1) < 0.08}
} -result 1

cleanupTests
