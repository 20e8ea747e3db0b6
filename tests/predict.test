source [file join [file dirname [file normalize [info script]]] common.tcl]

proc close_to {value expected {relative 1e-6}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# a table in which every device conducts g (vgs - vt) per finger above vt, whatever
# vds and vsb, and resistors of a + b L, so that the block solves in closed form
set gn 2e-4
set gl 1e-4
set gp 1e-4
set vtn 0.4
set vtl 0.3
set vtp 0.4
set rows {}
foreach {flavour length slope threshold} [list nfet_01v8 0.15 $gn $vtn nfet_01v8_lvt 0.35 $gl $vtl pfet_01v8 0.15 $gp $vtp] {
    foreach vsb {0.0 0.4 0.8 1.2} {
        foreach vds {0.0 0.9 1.8} {
            for {set k 0} {$k <= 18} {incr k} {
                set vgs [format %.4g [expr {$k * 0.1}]]
                set id [expr {max(0.0, $slope * ($vgs - $threshold))}]
                set gm [expr {$vgs > $threshold ? $slope : 0.0}]
                lappend rows [list $flavour $length 5.0 $vsb $vds $vgs $id $gm 0 0 1e-15 2e-15 3e-15 4e-15 5e-15 \
                    $threshold 1 1e9 0 0 1e-16 2e-16]
            }
        }
    }
}
set kn 1e-4
set kp 1e-4
lappend rows {*}[square_rows nfet_01v8@1p2 1.2 1.2 $kn $vtn] {*}[square_rows pfet_01v8 0.5 5.0 $kp $vtp]
set linear [chimatch::lookup::from_rows $rows]
set laws {res_xhigh_po_0p35 3000 res_xhigh_po_0p69 3000 res_xhigh_po_1p41 300 res_high_po_0p69 1000
    res_high_po_1p41 300 res_high_po_5p73 100}
set resistor_rows {}
dict for {model slope} $laws {
    foreach length {0.5 40} {
        lappend resistor_rows [list $model $length [expr {$slope * $length + 50}]]
    }
}
set tables [scratch predict_tables]
chimatch::tables::write_table [file join $tables tt_27.tsv] "linear table for the prediction tests" \
    [chimatch::tables::dc_header] $rows
chimatch::tables::write_table [file join $tables resistors_tt_27.tsv] "linear resistors for the prediction tests" \
    [chimatch::tables::resistor_header] $resistor_rows
chimatch::tables::write_table [file join $tables capacitors_tt_27.tsv] "capacitors for the prediction tests" \
    [chimatch::tables::capacitor_header] {{cap_mim_m3_1 2 2 1e-14} {cap_mim_m3_1 2 25 1e-13}
        {cap_mim_m3_1 25 2 1e-13} {cap_mim_m3_1 25 25 1e-12}}
set resistors [chimatch::lookup::resistors tt_27 $tables]
set sizes [chimatch::sizes::load]

proc fingers {name} {
    expr {[dict get $::sizes $name.w] / 5.0}
}

proc ohms {name} {
    set model [dict get $::sizes $name.model]
    expr {[dict get $::laws $model] * [dict get $::sizes $name.l] + 50.0}
}

# closed form of the block on the linear table: the core's VGS difference
# sqrt(2I/k) (1 - 1/2) across R gives I = 1 / (2 k R^2), MON is linear, and MOP
# feeds MNP's I and RP
set vdd 1.8
set iref [expr {1.0 / (2 * $kn * pow([ohms RREFX] + [ohms RREFH], 2))}]
set vbn [expr {$vtn + $iref / ([fingers MON] * $gn)}]
set vsgp [expr {($iref + $vdd / [ohms RP] + [fingers MOP] * $gp * $vtp) / ([fingers MOP] * $gp + 1 / [ohms RP])}]
set iop [expr {[fingers MOP] * $gp * ($vsgp - $vtp)}]
set i1 [expr {[fingers M1] * $gn * ($vbn - $vtn)}]
set vg2 [expr {$vdd - [ohms R1] * $i1}]
set vs12 [expr {[fingers M12] * $gn * ($vbn - $vtn) / (1 / [ohms R12] + [fingers M12] * $gn)}]
set i12 [expr {$vs12 / [ohms R12]}]
set vin [expr {$vg2 - $vtn - $i12 / ([fingers M2] * $gn)}]
set vd2 [expr {$vdd - [ohms R3] * $i12}]
set port [expr {[fingers M10] / [fingers M7] * [fingers M8] * $gl * (1 / ([fingers M11] * $gn) + [ohms R6])
    * [fingers M9] * $gn / (1 + [fingers M9] * $gn * [ohms R5])}]
set i4 [expr {[fingers M4] * $gp * ($vsgp - $vtp)}]
set vd3 [expr {$vtl + $i4 / ([fingers M3] * $gl + $port)}]
set i5 [expr {[fingers M5] * $gl * ($vd3 - $vtl)}]
set vout [expr {$vd2 - $vtn - $i5 / ([fingers M6] * $gn)}]
set i8 [expr {[fingers M8] * $gl * ($vd3 - $vtl)}]
set i10 [expr {[fingers M10] / [fingers M7] * $i8}]
set idd [expr {3 * $iref + $iop + $i1 + $i12 + $i4 + $i5 + $i8 + $i10}]

test predict-solve-1 {the nets of the linear table agree with the closed form within 0.1 mV} -body {
    set nets [dict get [chimatch::predict::solve $linear $resistors $sizes $vdd] nets]
    set misses {}
    foreach {net expected} [list vbn $vbn vbp [expr {$vdd - $vsgp}] g2 $vg2 in $vin s12 $vs12 d2 $vd2 d3 $vd3 out $vout] {
        if {abs([dict get $nets $net] - $expected) > 1e-4} {
            lappend misses "$net [dict get $nets $net] against $expected"
        }
    }
    set misses
} -result {}

test predict-solve-2 {the hand solution keeps every device on and inside the table} -body {
    list [expr {$vin > $vs12}] [expr {$vd2 > $vin}] [expr {$vout > 0 && $vout < 1.2}] [expr {$vin < 1.2}]
} -result {1 1 1 1}

set block [chimatch::predict::block tt_27 tables $tables]

test predict-block-1 {the supply current is the sum of the branches from vdd} -body {
    close_to [dict get $block idd] $idd 1e-3
} -result 1

test predict-block-2 {gm and cgg of a device are its fingers times the table's} -body {
    set m5 [dict get $block transistors M5]
    list [close_to [dict get $m5 gm] [expr {[fingers M5] * $gl}]] [close_to [dict get $m5 cgg] [expr {[fingers M5] * 3e-15}]]
} -result {1 1}

test predict-block-3 {each mirror carries its hand current} -body {
    set misses {}
    foreach {name expected} [list M1 $i1 M12 $i12 M2 $i12 M4 $i4 M5 $i5 M6 $i5 M7 $i8 M10 $i10 MOP $iop MCA $iref MCB $iref MPN $iref MNP $iref] {
        set value [dict get $block transistors $name id]
        if {![close_to $value $expected 1e-3]} {
            lappend misses "$name $value against $expected"
        }
    }
    set misses
} -result {}

test predict-block-4 {the decoupling device carries nothing and has no table capacitance} -body {
    set mdec [dict get $block transistors MDEC]
    list [dict get $mdec id] [dict get $mdec gm] [dict get $mdec cgg]
} -result {0.0 0.0 nan}

test predict-block-5 {terminal voltages of M2 follow from its nets} -body {
    set m2 [dict get $block transistors M2]
    list [close_to [dict get $m2 vsb] $vin 1e-3] [close_to [dict get $m2 vds] [expr {$vd2 - $vin}] 1e-3] \
        [close_to [dict get $m2 vgs] [expr {$vg2 - $vin}] 1e-3]
} -result {1 1 1}

# sizing of the bias cell: the targets set vbn and vbp, and the hand inverse of
# the closed form gives the lengths, I = 1 / (2 k R^2) for RREFH and
# vbp / (I(MOP) - I) for RP, each rounded to the 5 nm grid
set sized [chimatch::bias::size tables $tables]

test predict-size-1 {vbn carries M2's target current through M12} -body {
    set input [chimatch::predict::input_side $linear $resistors $sizes $vdd [dict get $sized levels vbn]]
    close_to [dict get $input i12] [dict get $sized targets M2.id] 1e-5
} -result 1

test predict-size-2 {the chosen core length gives the current that MON needs for vbn} -body {
    set needed [expr {[fingers MON] * $gn * ([dict get $sized levels vbn] - $vtn)}]
    set r [expr {1.0 / sqrt(2 * $kn * $needed)}]
    set length [expr {($r - [ohms RREFX] - 50.0) / [dict get $laws res_high_po_0p69]}]
    expr {abs([dict get $sized lengths RREFH.l] - $length) <= 0.003 + 1e-3 * $length}
} -result 1

test predict-size-3 {the chosen RP takes what MOP gives beyond MNP} -body {
    set needed [expr {[fingers MON] * $gn * ([dict get $sized levels vbn] - $vtn)}]
    set vbp [dict get $sized levels vbp]
    set iop [expr {[fingers MOP] * $gp * ($vdd - $vbp - $vtp)}]
    set length [expr {($vbp / ($iop - $needed) - 50.0) / [dict get $laws res_xhigh_po_0p35]}]
    expr {abs([dict get $sized lengths RP.l] - $length) <= 0.003 + 2e-3 * $length}
} -result 1

# inputs
test predict-input-1 {a corner without a device table fails} -body {
    chimatch::predict::block ss_80 tables $tables
} -returnCodes error -errorCode CHIMATCH -match glob -result {no device table for corner ss_80*}

test predict-input-2 {a corner without a resistor table fails} -body {
    set folder [scratch predict_no_resistors]
    file copy [file join $tables tt_27.tsv] $folder
    chimatch::predict::block tt_27 tables $folder
} -returnCodes error -errorCode CHIMATCH -match glob -result {no resistor table for corner tt_27*}

test predict-input-3 {an unknown corner fails} -body {
    chimatch::predict::block tt_125 tables $tables
} -returnCodes error -errorCode CHIMATCH -match glob -result {unknown corner tt_125*}

test predict-input-4 {sizes without a transistor's finger width fail} -body {
    chimatch::predict::solve $linear $resistors [dict remove $sizes M6.wf] $vdd
} -returnCodes error -errorCode CHIMATCH -result {predict: the sizes have no M6.wf}

test predict-input-5 {sizes without a resistor length fail} -body {
    chimatch::predict::solve $linear $resistors [dict remove $sizes R12.l] $vdd
} -returnCodes error -errorCode CHIMATCH -result {predict: the sizes have no R12.l}

# device currents
test predict-current-1 {a device without drain voltage or below zero VGS carries nothing} -body {
    set device [list nfet_01v8 0.15 2.0]
    list [chimatch::dcpoint::current $linear $device 0.0 0.0 1.0] [chimatch::dcpoint::current $linear $device 0.0 0.9 -0.1]
} -result {0.0 0.0}

test predict-current-2 {a device on carries its fingers times the table current} -body {
    close_to [chimatch::dcpoint::current $linear [list nfet_01v8 0.15 2.0] 0.0 0.9 1.0] [expr {2.0 * $gn * 0.6}]
} -result 1

# resistor table
test predict-resistance-1 {a length between the table lengths is linear in length} -body {
    close_to [chimatch::lookup::resistance $resistors res_high_po_5p73 12] [expr {100 * 12 + 50}]
} -result 1

test predict-resistance-2 {a length just past the longest fails} -body {
    chimatch::lookup::resistance $resistors res_high_po_5p73 40.01
} -returnCodes error -errorCode CHIMATCH -result {length of res_high_po_5p73 40.01 um is outside the table (0.5 to 40 um)}

test predict-resistance-3 {a length just below the shortest fails} -body {
    chimatch::lookup::resistance $resistors res_high_po_5p73 0.49
} -returnCodes error -errorCode CHIMATCH -result {length of res_high_po_5p73 0.49 um is outside the table (0.5 to 40 um)}

test predict-resistance-4 {a resistor model without a table fails} -body {
    chimatch::lookup::resistance $resistors res_generic_po 2
} -returnCodes error -errorCode CHIMATCH -result {the resistor table has no res_generic_po}

test predict-resistance-5 {a garbled resistor table line fails} -body {
    set folder [scratch predict_garbled]
    set handle [open [file join $folder resistors_tt_27.tsv] w]
    puts $handle "# garbled\nmodel\tl\[um\]\tr\[ohm\]\nres_high_po_5p73\t0.5\t1OO"
    close $handle
    chimatch::lookup::resistors tt_27 $folder
} -returnCodes error -errorCode CHIMATCH -match glob -result {*line 3: cannot read 'res_high_po_5p73*}

test predict-resistance-6 {a resistor model with one length fails} -body {
    set folder [scratch predict_one_length]
    chimatch::tables::write_table [file join $folder resistors_tt_27.tsv] "one length" \
        [chimatch::tables::resistor_header] {{res_high_po_5p73 0.5 100}}
    chimatch::lookup::resistors tt_27 $folder
} -returnCodes error -errorCode CHIMATCH -match glob -result {*res_high_po_5p73 has fewer than two lengths}

# finger widths
test predict-device-1 {a finger width with its own table picks it, others take the default} -body {
    set table [dict create {} [dict create width [dict create nfet_01v8 5.0 nfet_01v8@2 2.0]]]
    list [chimatch::lookup::device $table nfet_01v8 2] [chimatch::lookup::device $table nfet_01v8 5.0] \
        [chimatch::lookup::device $table nfet_01v8 4]
} -result {nfet_01v8@2 nfet_01v8 nfet_01v8}

test predict-device-2 {a flavour that the table lacks fails} -body {
    chimatch::lookup::device $linear nfet_03v3 2
} -returnCodes error -errorCode CHIMATCH -result {the table has no nfet_03v3}

# written table
test predict-write-1 {the written prediction says what wrote it and keeps the units of the .op table} -body {
    set path [chimatch::predict::write $block [file join [scratch predict_write] tt_27.tsv]]
    set lines [split [read_file $path] \n]
    set m5 [split [lsearch -inline $lines M5\t*] \t]
    list [string match "# chimatch prediction, corner tt_27, written by chimatch predict" [lindex $lines 0]] \
        [lindex $lines 1] [close_to [lindex $m5 7] [expr {[fingers M5] * $gl * 1e3}] 1e-3] \
        [lindex [split [lsearch -inline $lines MDEC\t*] \t] end]
} -result {1 {device	model	fingers	vgs_v	vds_v	vsb_v	id_ua	gm_ms	gmb_ms	gds_ms	cgg_ff	cgs_ff	cgd_ff	cdb_ff	csb_ff} 1 nan}

test predict-summary-1 {the short table has a row per transistor and the supply current} -body {
    set lines [split [chimatch::predict::summary $block] \n]
    list [llength $lines] [string match "supply current *" [lindex $lines end]]
} -result {27 1}

# drain-voltage derivatives on a table with channel-length modulation, worked out here:
# id = k (vgs - vt)(1 + lambda vds), so d gm / d vds = k lambda and gds has no VDS slope
set k 2e-3
set lambda 0.2
set clm_rows {}
foreach vds {0.0 0.1 0.2 0.3 0.4 0.5 0.6} {
    for {set step 0} {$step <= 12} {incr step} {
        set vgs [format %.4g [expr {$step * 0.1}]]
        set over [expr {max(0.0, $vgs - 0.4)}]
        set gm [expr {$vgs > 0.4 ? $k * (1 + $lambda * $vds) : 0.0}]
        lappend clm_rows [list nfet_01v8 0.15 5.0 0.0 $vds $vgs [expr {$k * $over * (1 + $lambda * $vds)}] $gm 0 \
            [expr {$k * $over * $lambda}] 0 0 0 0 0 0.4 1 1e9 0 0 0 0]
    }
}
set clm [chimatch::lookup::from_rows $clm_rows]

test predict-taylor-1 {the VDS derivatives of a whole device follow its fingers} -body {
    set taylor [chimatch::predict::taylor $clm {nfet_01v8 0.15 3.0} 0.0 0.25 0.8]
    list [close_to [dict get $taylor uw] [expr {3 * $k * $lambda}]] [expr {abs([dict get $taylor ww]) < 1e-12}] \
        [expr {abs([dict get $taylor uww]) < 1e-9}]
} -result {1 1 1}

test predict-taylor-2 {near the top of the VDS grid the step shrinks and the slope holds} -body {
    set taylor [chimatch::predict::taylor $clm {nfet_01v8 0.15 1.0} 0.0 0.58 0.8]
    close_to [dict get $taylor uw] [expr {$k * $lambda}]
} -result 1

test predict-taylor-3 {a VDS at the end of the grid leaves no room and fails} -body {
    chimatch::predict::taylor $clm {nfet_01v8 0.15 1.0} 0.0 0.6 0.8
} -returnCodes error -match glob -result {*leaves no room for its derivatives*}

cleanupTests
