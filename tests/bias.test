source [file join [file dirname [file normalize [info script]]] common.tcl]

proc close_to {value expected {relative 1e-3}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# square-law devices for every flavour of the cell, and resistors of a + b L
set kn 1e-4
set kp 1e-4
set kon 4e-4
set kop 2e-4
set vtn 0.4
set vtp 0.45
set rows [concat [square_rows nfet_01v8@1p2 1.2 1.2 $kn $vtn] [square_rows pfet_01v8 0.5 5.0 $kp $vtp] \
    [square_rows nfet_01v8@2 0.15 2.0 $kon $vtn] [square_rows pfet_01v8 0.15 5.0 $kop $vtp] \
    [square_rows nfet_01v8 0.15 5.0 $kn $vtn]]
set table [chimatch::lookup::from_rows $rows]
set laws {res_xhigh_po_1p41 300 res_high_po_0p69 1000 res_xhigh_po_0p35 3000}
proc resistor_table {laws} {
    set rows {}
    dict for {model slope} $laws {
        foreach length {0.5 40} {
            lappend rows [list $model $length [expr {$slope * $length + 50}]]
        }
    }
    set folder [scratch bias_resistors_[incr ::tables]]
    chimatch::tables::write_table [file join $folder resistors_tt_27.tsv] "resistors for the bias tests" \
        [chimatch::tables::resistor_header] $rows
    chimatch::lookup::resistors tt_27 $folder
}
set resistors [resistor_table $laws]
set sizes [chimatch::sizes::load]

proc ohms {name} {
    expr {[dict get $::laws [dict get $::sizes $name.model]] * [dict get $::sizes $name.l] + 50.0}
}

# closed form: VGS(MCA) - VGS(MCB) = sqrt(2I/k) (1 - 1/2) = I R gives I = 1 / (2 k R^2)
set vdd 1.8
set r [expr {[ohms RREFX] + [ohms RREFH]}]
set iref [expr {1.0 / (2 * $kn * $r * $r)}]
set vsg [expr {$vtp + sqrt(2 * $iref / (4 * $kp))}]
set nb [expr {$vtn + sqrt(2 * $iref / $kon)}]
set rp [ohms RP]
set over [expr {(-1 / $rp + sqrt(1 / ($rp * $rp) + 2 * $kop * ($iref + ($vdd - $vtp) / $rp))) / $kop}]
set pb [expr {$vdd - $vtp - $over}]
set iop [expr {0.5 * $kop * $over * $over}]

set cell [chimatch::bias::solve $table $resistors $sizes $vdd]

test bias-core-1 {the reference current is the square law's 1 / (2 k R^2)} -body {
    list [close_to [dict get $cell iref] $iref] [close_to [dict get $cell nets ns] [expr {$iref * $r}]]
} -result {1 1}

test bias-core-2 {MPA carries the reference current at its diode voltage} -body {
    close_to [dict get $cell nets pr] [expr {$vdd - $vsg}]
} -result 1

test bias-solve-1 {vbn is MON's diode voltage at the mirrored current} -body {
    close_to [dict get $cell vbn] $nb
} -result 1

test bias-solve-2 {vbp is where MOP feeds MNP and RP} -body {
    close_to [dict get $cell vbp] $pb
} -result 1

test bias-solve-3 {the cell draws MPA, MPB, MPN and MOP from vdd} -body {
    close_to [dict get $cell idd] [expr {3 * $iref + $iop}]
} -result 1

test bias-solve-4 {the repeated devices carry four fingers each} -body {
    lmap name {MCA MCB MPA MPB MPN MON MNP MOP} {lindex [dict get $cell devices $name] 2}
} -result {1.0 4.0 4.0 4.0 4.0 1.0 1.0 1.0}

# the running state must lie above the search's first step of 5 mV across R,
# that is I R = 1 / (2 k R) above 5 mV, or R below 1 Mohm
foreach {case ohms outcome} {below 0.99e6 ok above 1.01e6 error} {
    test bias-core-limit-$case "a core resistor of $ohms ohm" -body {
        set laws {res_xhigh_po_1p41 0 res_high_po_0p69 0 res_xhigh_po_0p35 3000}
        set length [dict get $sizes RREFH.l]
        dict set laws res_high_po_0p69 [expr {($ohms - 100) / $length}]
        set wide [resistor_table $laws]
        set result [chimatch::bias::solve $table $wide $sizes $vdd]
        # 5 nA sits 10 mV above threshold, where the 5 mV grid is coarse
        close_to [dict get $result iref] [expr {1.0 / (2 * $kn * $ohms * $ohms)}] 0.05
    } -returnCodes [expr {$outcome eq "ok" ? "ok" : "error"}] -match glob \
        -result [expr {$outcome eq "ok" ? 1 : "bias: the core has no running state above*"}]
}

test bias-input-1 {a resistor without a table row fails} -body {
    set narrow [resistor_table {res_xhigh_po_1p41 300 res_xhigh_po_0p35 3000}]
    chimatch::bias::solve $table $narrow $sizes $vdd
} -returnCodes error -errorCode CHIMATCH -match glob -result {the resistor table has no res_high_po_0p69*}

test bias-input-2 {sizes without a cell device fail} -body {
    chimatch::bias::solve $table $resistors [dict remove $sizes MON.wf] $vdd
} -returnCodes error -errorCode CHIMATCH -match glob -result {predict: the sizes have no MON.wf*}

# gate line filters
set prediction [dict create resistors [dict create RFN 300e3 RFP 100e3] capacitors [dict create CFN 1e-12 CFP 150e-15]]

test bias-filter-1 {each corner frequency is 1 / (2 pi R C)} -body {
    set filters [chimatch::bias::filters $prediction]
    list [format %.4g [dict get $filters vbn frequency]] [dict get $filters vbn held] \
        [format %.4g [dict get $filters vbp frequency]] [dict get $filters vbp held]
} -result {5.305e+05 1 1.061e+07 0}

test bias-filter-2 {a corner just under 10 MHz holds} -body {
    dict set prediction capacitors CFP 160e-15
    set filters [chimatch::bias::filters $prediction]
    list [format %.4g [dict get $filters vbp frequency]] [dict get $filters vbp held]
} -result {9.947e+06 1}

# spread against the first corner
proc figures {gm1 gm2 gm34} {
    dict create gm1 $gm1 gm2 $gm2 gm34 $gm34
}

test bias-spread-1 {ratios to the first corner, held within 5 % on either side} -body {
    set rows [chimatch::bias::spread [dict create tt_27 [figures 1.0 2.0 4.0] ss_80 [figures 1.0499 1.9002 4.2004] \
        ff_m20 [figures 0.9501 2.0998 3.7996]]]
    lmap row $rows {list [lindex $row 0] [lindex $row 1] [format %.4f [lindex $row 2]] [lindex $row 3]}
} -result {{tt_27 gm1 0.0000 1} {tt_27 gm2 0.0000 1} {tt_27 gm34 0.0000 1} {ss_80 gm1 0.0499 1} {ss_80 gm2 -0.0499 1} {ss_80 gm34 0.0501 0} {ff_m20 gm1 -0.0499 1} {ff_m20 gm2 0.0499 1} {ff_m20 gm34 -0.0501 0}}

test bias-spread-2 {the reference is the first corner, whichever order} -body {
    set rows [chimatch::bias::spread [dict create ss_80 [figures 1.1 2.0 4.0] tt_27 [figures 1.0 2.0 4.0]]]
    format %.4f [lindex [lsearch -inline -index 0 [lrange $rows 3 end] tt_27] 2]
} -result -0.0909

test bias-spread-3 {a gm that is not a number fails} -body {
    chimatch::bias::spread [dict create tt_27 [figures 1.0 2.0 4.0] ss_80 [figures 1.0 nan 4.0]]
} -returnCodes error -errorCode CHIMATCH -result {bias: gm2 at ss_80 is not a positive number (nan)}

test bias-spread-4 {a missing gm fails} -body {
    chimatch::bias::spread [dict create tt_27 [figures 1.0 2.0 4.0] ss_80 [dict create gm1 1.0 gm2 2.0]]
} -returnCodes error -match glob -result {key "gm34" not known in dictionary}

# verdict against the pending list
set pending [file join [scratch bias_pending] pending]
set handle [open $pending w]
puts $handle "predict:ff_m20:extracted:spread(gm2)   +7.2 %, reason"
puts $handle "predict:sf_m20:extracted:spread(gm34)  -5.3 %, reason"
puts $handle "predict:ss_80:tool:spread(gm1)         another view"
close $handle

test bias-verdict-1 {a listed miss is listed, an unlisted miss and a stale row are errors} -body {
    lassign [chimatch::bias::verdict {{ff_m20 gm2 0.072 0} {sf_m20 gm34 -0.01 1} {ss_80 gm1 0.06 0}} $pending extracted] rows errors
    list [lmap row $rows {lindex $row 3}] $errors
} -result {{listed stale missed} {{predict:sf_m20:extracted:spread(gm34) is on the pending list, but the spread holds (-1.0 %)} {predict:ss_80:extracted:spread(gm1) misses (+6.0 %) and is not on the pending list}}}

test bias-verdict-2 {a listed row that no run judged is an error} -body {
    lassign [chimatch::bias::verdict {{ff_m20 gm2 0.072 0}} $pending extracted] rows errors
    set errors
} -result {{predict:sf_m20:extracted:spread(gm34) is on the pending list, but no run judged it}}

test bias-verdict-3 {a missing pending list fails} -body {
    chimatch::bias::verdict {} [file join [scratch bias_nopending] pending] extracted
} -returnCodes error -errorCode CHIMATCH -match glob -result {bias: the pending list * is missing}

test bias-simulated-1 {the .op of a missing netlist fails} -body {
    chimatch::bias::simulated [file join [scratch bias_nonetlist] chimatch_lna.spice] corners tt_27 \
        folder [scratch bias_nonetlist_runs]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*chimatch_lna.spice*}

# 2 % lies well inside the gaps between the figures: vbn and vbp are 0.11 V apart, and iref is a hundredth of idd
test bias-simulated-2 {the .op of the schematic at tt_27 runs in its corner folder and gives the predicted figures within 2 %} -body {
    set folder [scratch bias_simulated]
    set simulated [chimatch::bias::simulated [file join $root build netlist chimatch_lna.spice] \
        corners tt_27 folder $folder]
    set predicted [dict get [chimatch::bias::corners corners tt_27] tt_27]
    set off {}
    dict for {name value} $predicted {
        set run [dict get $simulated tt_27 $name]
        if {![close_to $run $value 0.02]} {
            lappend off [format "%s %.4g, predicted %.4g" $name $run $value]
        }
    }
    list [dict keys $simulated] [lsort [dict keys [dict get $simulated tt_27]]] \
        [file exists [file join $folder tt_27 run_tt_27 ngspice.out]] $off
} -result {tt_27 {MNP.id MON.id MOP.id MPN.id gm1 gm2 gm34 gm5 idd iref vbn vbp} 1 {}}

# targets and the sizes file
proc sizes_copy {name text} {
    set path [file join [scratch bias_$name] sizes.tcl]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test bias-targets-1 {the targets come from the sizes file} -body {
    lsort -stride 2 -index 0 [chimatch::bias::targets [sizes_copy targets {array set targets {M2.id 3e-4 M4.id 1.5e-3}}]]
} -result {M2.id 3e-4 M4.id 1.5e-3}

test bias-targets-2 {a missing target fails} -body {
    chimatch::bias::targets [sizes_copy target_missing {array set targets {M2.id 3e-4}}]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*the targets array has no M4.id}

test bias-targets-3 {a garbled target fails} -body {
    chimatch::bias::targets [sizes_copy target_garbled {array set targets {M2.id 3e-4 M4.id 1.5mA}}]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*targets(M4.id) is not a positive current (1.5mA)}

test bias-targets-4 {a missing sizes file fails} -body {
    chimatch::bias::targets [file join [scratch bias_nosizes] sizes.tcl]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*sizes.tcl not found}

test bias-targets-5 {a sizes file without the targets array fails} -body {
    chimatch::bias::targets [sizes_copy no_targets {array set sizes {R1.l 12}}]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*does not set the array targets}

test bias-targets-6 {a sizes file that could loop without end is refused} -body {
    chimatch::bias::targets [sizes_copy endless {while 1 {}}]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*'while' is refused*}

test bias-targets-7 {a target that is not a number fails} -body {
    chimatch::bias::targets [sizes_copy target_nan {array set targets {M2.id nan M4.id 1.5e-3}}]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*targets(M2.id) is not a positive current (nan)}

test bias-write-1 {each chosen length replaces its own line} -body {
    set path [sizes_copy write "array set sizes {\n    RP.model res_xhigh_po_0p35 RP.l 21\n    RREFH.l 10.9 R1.l 12\n}"]
    chimatch::bias::write $path {RREFH.l 10.59 RP.l 25.07}
    read_file $path
} -result "array set sizes {\n    RP.model res_xhigh_po_0p35 RP.l 25.070\n    RREFH.l 10.590 R1.l 12\n}\n"

test bias-write-2 {a length that is not in the file fails} -body {
    chimatch::bias::write [sizes_copy write_missing "array set sizes {R1.l 12}"] {RP.l 25}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*RP.l stands 0 times, not once}

test bias-write-3 {a length that stands twice fails} -body {
    chimatch::bias::write [sizes_copy write_twice "array set sizes {RP.l 12\nRP.l 13}"] {RP.l 25}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*RP.l stands 2 times, not once}

# regula falsi
test bias-falsi-1 {the root of x^2 - 2 within its tolerance} -body {
    set root [chimatch::dcpoint::falsi {apply {x {expr {$x * $x - 2}}}} 0.0 2.0 "sqrt 2" 1e-9]
    expr {abs($root - sqrt(2)) < 1e-9}
} -result 1

test bias-falsi-2 {a root that is not bracketed fails} -body {
    chimatch::dcpoint::falsi {apply {x {expr {$x * $x + 1}}}} 0.0 2.0 "nothing" 1e-9
} -returnCodes error -errorCode CHIMATCH -match glob -result {dcpoint: no solution for nothing is bracketed*}

test bias-falsi-3 {a search that runs out of steps fails} -body {
    chimatch::dcpoint::falsi {apply {x {expr {$x * $x - 2}}}} 0.0 2.0 "sqrt 2" 1e-300 5
} -returnCodes error -errorCode CHIMATCH -result {dcpoint: sqrt 2 is not found within 1e-300 after 5 steps}

# bracket of a length, widened from the present one
test bias-bracket-1 {a rising function is bracketed above its start} -body {
    lmap value [chimatch::bias::bracket {apply {x {expr {$x - 3}}}} 1.0 {0.5 40} "x"] {format %.4f $value}
} -result {2.4414 3.0518}

test bias-bracket-2 {a falling function is bracketed below its start} -body {
    lmap value [chimatch::bias::bracket {apply {x {expr {3 - $x}}}} 10.0 {0.5 40} "x"] {format %.4f $value}
} -result {2.6214 3.2768}

test bias-bracket-4 {a root just above the start is bracketed by the first step} -body {
    lmap value [chimatch::bias::bracket {apply {x {expr {$x - 10.001}}}} 10.0 {0.5 40} "x"] {format %.4f $value}
} -result {10.0000 12.5000}

test bias-bracket-5 {a root just below the start is bracketed by the first step down} -body {
    lmap value [chimatch::bias::bracket {apply {x {expr {$x - 9.999}}}} 10.0 {0.5 40} "x"] {format %.4f $value}
} -result {8.0000 10.0000}

test bias-bracket-3 {a root beyond the limits fails} -body {
    chimatch::bias::bracket {apply {x {expr {$x - 100}}}} 10.0 {0.5 40} "x"
} -returnCodes error -errorCode CHIMATCH -result {bias: no x between 0.5 and 40 um}

cleanupTests
