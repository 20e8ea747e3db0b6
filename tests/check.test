source [file join [file dirname [file normalize [info script]]] common.tcl]

proc states {rows} {
    lmap row $rows {lindex [chimatch::check::judge $row] end}
}

# tolerances, a case just inside and just past each side
test check-judge-1 {gm within 10 % of the .op holds and just past it misses, on both sides} -body {
    states {{M1.gm gm 1.0999e-3 1e-3} {M1.gm gm 1.1001e-3 1e-3} {M1.gm gm 0.9001e-3 1e-3} {M1.gm gm 0.8999e-3 1e-3}}
} -result {held missed held missed}

test check-judge-2 {a branch current within 10 % holds and just past it misses, on both sides} -body {
    states {{M4.id id 1.0999e-3 1e-3} {M4.id id 1.1001e-3 1e-3} {M4.id id 0.9001e-3 1e-3} {M4.id id 0.8999e-3 1e-3}}
} -result {held missed held missed}

test check-judge-3 {the supply current within 10 % holds and just past it misses, on both sides} -body {
    states {{idd idd 4.3999e-3 4e-3} {idd idd 4.4001e-3 4e-3} {idd idd 3.6001e-3 4e-3} {idd idd 3.5999e-3 4e-3}}
} -result {held missed held missed}

test check-judge-4 {a net within 50 mV holds and just past it misses, on both sides} -body {
    states {{v(d3) v 0.7499 0.7} {v(d3) v 0.7501 0.7} {v(d3) v 0.6501 0.7} {v(d3) v 0.6499 0.7}}
} -result {held missed held missed}

test check-judge-5 {a device that carries nothing holds below the floor and misses above it} -body {
    states {{MDEC.id id 0.0 1e-12} {MDEC.gm gm 0.0 0.9e-6} {MDEC.gm gm 0.0 1.1e-6}}
} -result {held held missed}

test check-judge-6 {the difference of a current is relative and signed, of a net in volts} -body {
    lmap row {{M4.id id 1.05e-3 1e-3} {M4.id id 0.95e-3 1e-3} {v(d3) v 0.68 0.7}} {
        format %.4f [lindex [chimatch::check::judge $row] 4]
    }
} -result {0.0500 -0.0500 -0.0200}

test check-judge-7 {a figure that is not a number fails} -body {
    chimatch::check::judge {M4.id id 1.0e-3 1.0e-3x}
} -returnCodes error -errorCode CHIMATCH -result {check: M4.id has a value that is not a number (1.0e-3x)}

test check-judge-8 {a figure of a kind without a tolerance fails} -body {
    chimatch::check::judge {M4.gds gds 1e-4 1e-4}
} -returnCodes error -errorCode CHIMATCH -result {check: no tolerance for figures of kind gds}

# worst figure, both orders
set judged [lmap row {{M1.gm gm 1.05e-3 1e-3} {M4.gm gm 0.92e-3 1e-3} {M4.id id 1e-3 1e-3}} {chimatch::check::judge $row}]
test check-worst-1 {the worst gm is the largest difference in size, whichever comes first} -body {
    list [lindex [chimatch::check::worst $judged gm] 0] [lindex [chimatch::check::worst [lreverse $judged] gm] 0]
} -result {M4.gm M4.gm}

test check-worst-2 {a positive difference larger in size wins in both orders} -body {
    set rows [lmap row {{M1.gm gm 1.09e-3 1e-3} {M4.gm gm 0.92e-3 1e-3}} {chimatch::check::judge $row}]
    list [lindex [chimatch::check::worst $rows gm] 0] [lindex [chimatch::check::worst [lreverse $rows] gm] 0]
} -result {M1.gm M1.gm}

test check-worst-3 {a kind with no figure fails} -body {
    chimatch::check::worst $judged v
} -returnCodes error -errorCode CHIMATCH -result {check: no figure of kind v}

# pending list
test check-listed-1 {only the predict rows of the corner and view are read, globs left out} -body {
    dict keys [chimatch::check::listed [file join $cases check_pending.txt] tt_27 schematic]
} -result {M1.id v(in)}

test check-listed-2 {a predict row without its view fails} -body {
    chimatch::check::listed [file join $cases check_pending_garbled.txt] tt_27 schematic
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: cannot read the pending row 'predict:tt_27:M1.id'*}

test check-listed-3 {a missing pending list fails} -body {
    chimatch::check::listed [file join $cases no_such_pending] tt_27 schematic
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: the pending list * is missing}

set rows [lmap row {{M1.id id 0.8e-3 1e-3} {M2.id id 1e-3 1e-3} {v(in) v 0.89 0.80}} {chimatch::check::judge $row}]
test check-verdict-1 {a listed miss is listed and raises nothing} -body {
    lassign [chimatch::check::verdict $rows [dict create M1.id x v(in) x] tt_27 schematic] result errors
    list [lmap row $result {lindex $row end}] $errors
} -result {{listed held listed} {}}

test check-verdict-2 {a miss that is not listed is an error} -body {
    lassign [chimatch::check::verdict $rows [dict create M1.id x] tt_27 schematic] result errors
    set errors
} -result {{predict:tt_27:schematic:v(in) misses and is not on the pending list}}

test check-verdict-3 {a listed figure that holds is an error} -body {
    lassign [chimatch::check::verdict $rows [dict create M1.id x v(in) x M2.id x] tt_27 schematic] result errors
    set errors
} -result {{predict:tt_27:schematic:M2.id is on the pending list but holds}}

test check-verdict-4 {a listed figure that is no longer checked is an error} -body {
    lassign [chimatch::check::verdict $rows [dict create M1.id x v(in) x M13.id x] tt_27 schematic] result errors
    set errors
} -result {{predict:tt_27:schematic:M13.id is on the pending list but no such figure is checked}}

# devices of the simulated netlist, found by their nets
proc simulated_device {path model nets id gm} {
    dict create path $path model $model nets $nets values [dict create id $id gm $gm]
}
set fingers [dict create \
    x1 [simulated_device x1 sky130_fd_pr__nfet_01v8 {g2 g1 vss vss} 1e-4 1e-3] \
    x2 [simulated_device x2 sky130_fd_pr__nfet_01v8 {vss g1 g2 vss} 2e-4 2e-3] \
    x3 [simulated_device x3 sky130_fd_pr__pfet_01v8 {vdd xai_x xai_x vdd} 5e-5 4e-4] \
    x4 [simulated_device x4 sky130_fd_pr__nfet_01v8_lvt {xai_x d3 vss vss} 5e-5 9e-4]]

test check-names-1 {fingers map to their schematic transistor through the nets, drain and source either way} -body {
    chimatch::check::design_names [file join $cases check_schematic.spice] $fingers
} -result {x1 M1 x2 M1 x3 M7 x4 M8}

test check-names-2 {a simulated device that matches no schematic transistor fails} -body {
    chimatch::check::design_names [file join $cases check_schematic.spice] \
        [dict create x9 [simulated_device x9 sky130_fd_pr__nfet_01v8 {out g1 vss vss} 1e-4 1e-3]]
} -returnCodes error -errorCode CHIMATCH -result {check: simulated device x9 (x9) matches no transistor of the schematic}

test check-names-3 {two schematic transistors on the same nets fail} -body {
    chimatch::check::design_names [file join $cases check_ambiguous.spice] $fingers
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: M1 and M2 share their nets*}

test check-sums-1 {the currents and gm of the fingers of one transistor add} -body {
    set sums [chimatch::check::simulated [dict create devices $fingers] \
        [chimatch::check::design_names [file join $cases check_schematic.spice] $fingers]]
    list [format %.3g [dict get $sums M1 id]] [format %.3g [dict get $sums M1 gm]] [format %.3g [dict get $sums M7 gm]]
} -result {0.0003 0.003 0.0004}

test check-pairs-1 {a predicted transistor that the .op lacks fails} -body {
    set prediction [dict create transistors [dict create M5 [dict create id 1e-3 gm 1e-2]] nets {} idd 1e-3]
    chimatch::check::pairs $prediction [dict create M1 {id 1e-4 gm 1e-3}] {} 1e-3
} -returnCodes error -errorCode CHIMATCH -result {check: the .op run has no transistor M5}

test check-pairs-2 {a predicted net that the .op lacks fails} -body {
    set prediction [dict create transistors {} nets [dict create d3 0.7] idd 1e-3]
    chimatch::check::pairs $prediction {} [dict create in 0.8] 1e-3
} -returnCodes error -errorCode CHIMATCH -result {check: the .op run has no voltage of d3}

test check-view-1 {the schematic netlist and an extracted one are told apart} -body {
    list [chimatch::check::view [file join $root build netlist chimatch_lna.spice]] \
        [chimatch::check::view [file join $root build extracted chimatch_lna.spice]]
} -result {schematic extracted}

test check-format-1 {a row prints in the units of the .op table} -body {
    list [chimatch::check::format_row [chimatch::check::judge {M4.id id 1.05e-3 1e-3}]] \
        [chimatch::check::format_row [chimatch::check::judge {v(d3) v 0.68 0.7}]]
} -result {{M4.id            1050       1000 uA      +5.0 %   10 %  held} {v(d3)            0.68        0.7 V     -20.0 mV  50 mV  held}}

# broken inputs of a whole run
test check-input-1 {an unknown corner fails} -body {
    chimatch::check::run tt_125
} -returnCodes error -errorCode CHIMATCH -match glob -result {unknown corner tt_125*}

test check-input-2 {a corner without its table fails} -body {
    chimatch::check::run tt_27 tables [scratch check_no_tables]
} -returnCodes error -errorCode CHIMATCH -match glob -result {no device table for corner tt_27*}

test check-input-3 {a missing pending list fails before any run} -body {
    chimatch::check::run tt_27 pending [file join $cases no_such_pending]
} -returnCodes error -errorCode CHIMATCH -match glob -result {check: the pending list * is missing}

test check-input-4 {a garbled figure line of the .op run fails} -body {
    chimatch::sim::run [file join $cases bench_garbled_op.sp] [file join $cases tiny_netlist.spice] tt_27 \
        [file join [scratch check_garbled] run]
} -returnCodes error -errorCode CHIMATCH -match glob -result {cannot read figure line 'm1__gm = 1.2.3'*}

test check-input-5 {a net that the netlist lacks fails the .op run} -body {
    chimatch::op::measure [file join $cases check_schematic.spice] tt_27 [scratch check_measure] {no_such_net}
} -returnCodes error -errorCode CHIMATCH -match glob -result {ngspice reported*no_such_net*}

# a whole run of the block on its schematic, against an empty pending list
set empty [file join [scratch check_run] pending]
close [open $empty w]
set result [chimatch::check::run tt_27 pending $empty]

test check-run-1 {every transistor, net and the supply current get a row} -body {
    llength [dict get $result rows]
} -result 39

test check-run-2 {with nothing listed, every miss is an error and nothing else is} -body {
    set missed [lmap row [dict get $result rows] {
        if {[lindex $row end] ne "missed"} continue
        string cat "predict:tt_27:schematic:[lindex $row 0] misses and is not on the pending list"
    }]
    expr {$missed eq [dict get $result errors]}
} -result 1

test check-run-3 {the report ends with the counts and the errors} -body {
    set lines [split [chimatch::check::report $result] \n]
    set counts [lsearch -inline -glob $lines {* held, * listed misses, * unlisted misses}]
    regexp {^(\d+) held, 0 listed misses, (\d+) unlisted misses$} $counts -> held missed
    expr {$held + $missed == 39 && $missed == [llength [dict get $result errors]]}
} -result 1

# the command line
test check-cli-1 {an unknown option is a usage error} -body {
    lindex [run_chimatch check --corners tt_27] 0
} -result 2

test check-cli-2 {an unknown corner fails the command} -body {
    run_chimatch check --corner tt_125
} -match glob -result {1 {chimatch: unknown corner tt_125*}}

cleanupTests
