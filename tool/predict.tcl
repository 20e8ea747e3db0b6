namespace eval ::chimatch::predict {
    variable columns {id gm gmb gds cgg cgs cgd cdb csb}
    # kept in each record for the small-signal and distortion terms, not written
    variable extra {cgso cgdo d2id d3id}
    variable transistors {M1 M12 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11}
    # devices that carry no current at the operating point
    variable off {MDEC MSG MSD MSU}
    variable nets {vbn vbp g2 in s12 d2 d3 out}
    # resistors that carry no DC current: the gate lines, the self-bias of M3
    # and the damping resistor of the decoupling device
    variable idle {R4 R7 R8 RFN RFP RDAMP}
}

proc ::chimatch::predict::folder {} {
    return [file join $::chimatch::root build predict]
}

# every transistor of the block must give its finger width, so that none falls
# back to the default fingers unseen
proc ::chimatch::predict::device {table sizes name} {
    if {![dict exists $sizes $name.wf]} {
        ::chimatch::fail "predict: the sizes have no $name.wf"
    }
    return [::chimatch::dcpoint::device $table $sizes $name predict]
}


proc ::chimatch::predict::resistor {resistors sizes name} {
    foreach field {model l} {
        if {![dict exists $sizes $name.$field]} {
            ::chimatch::fail "predict: the sizes have no $name.$field"
        }
    }
    return [::chimatch::lookup::resistance $resistors [dict get $sizes $name.model] [dict get $sizes $name.l]]
}

# residuals, each falling or rising through its root
# a resistor from the other rail into the drain; a diode has vgs = v, and the pfet
# is solved in magnitudes, so one residual serves both references and M1
proc ::chimatch::predict::loaded_drain {table device vdd r vgs v} {
    if {$vgs eq "diode"} {
        set vgs $v
    }
    expr {($vdd - $v) / $r - [::chimatch::dcpoint::current $table $device 0.0 $v $vgs]}
}

proc ::chimatch::predict::degenerated {table device r vg vd vs} {
    expr {$vs / $r - [::chimatch::dcpoint::current $table $device $vs [expr {$vd - $vs}] [expr {$vg - $vs}]]}
}

proc ::chimatch::predict::common_gate {table device vdd r vg vs vd} {
    expr {($vdd - $vd) / $r - [::chimatch::dcpoint::current $table $device $vs [expr {$vd - $vs}] [expr {$vg - $vs}]]}
}

# M12 sinks what M2 passes: the source of M12 and the drain of M2 are solved at each V(in)
proc ::chimatch::predict::input_node {table m2 m12 vdd r3 r12 vbn vg2 vin} {
    set i12 [sink_current $table $m12 $r12 $vbn $vin]
    set i2 [cg_current $table $m2 $vdd $r3 $vg2 $vin]
    expr {$i2 - $i12}
}

proc ::chimatch::predict::sink_current {table m12 r12 vbn vin} {
    set top [expr {min($vin, $vbn, [::chimatch::dcpoint::top_vsb $table [lindex $m12 0]])}]
    set vs12 [::chimatch::dcpoint::bisect [list [namespace current]::degenerated $table $m12 $r12 $vbn $vin] \
        0.0 $top "V(s12) of M12"]
    return [expr {$vs12 / $r12}]
}

proc ::chimatch::predict::cg_current {table m2 vdd r3 vg2 vin} {
    set vd2 [::chimatch::dcpoint::bisect [list [namespace current]::common_gate $table $m2 $vdd $r3 $vg2 $vin] \
        $vin $vdd "V(d2) of M2"]
    return [expr {($vdd - $vd2) / $r3}]
}

proc ::chimatch::predict::output_node {table m5 m6 vdd vd2 vd3 vout} {
    set i6 [::chimatch::dcpoint::current $table $m6 $vout [expr {$vdd - $vout}] [expr {$vd2 - $vout}]]
    set i5 [::chimatch::dcpoint::current $table $m5 0.0 $vout $vd3]
    expr {$i6 - $i5}
}

# M1 sets g2 from vbn, and M12 sinks what M2 passes at V(in)
proc ::chimatch::predict::input_side {table resistors sizes vdd vbn} {
    foreach name {M1 M2 M12} {
        set device($name) [device $table $sizes $name]
    }
    foreach name {R1 R3 R12} {
        set r($name) [resistor $resistors $sizes $name]
    }
    set space [namespace current]
    set vg2 [::chimatch::dcpoint::bisect [list ${space}::loaded_drain $table $device(M1) $vdd $r(R1) $vbn] \
        0.0 $vdd "V(g2) of M1"]
    set top [expr {min($vg2, [::chimatch::dcpoint::top_vsb $table [lindex $device(M2) 0]])}]
    set vin [::chimatch::dcpoint::bisect \
        [list ${space}::input_node $table $device(M2) $device(M12) $vdd $r(R3) $r(R12) $vbn $vg2] 0.0 $top "V(in)"]
    set i12 [sink_current $table $device(M12) $r(R12) $vbn $vin]
    set vd2 [expr {$vdd - [cg_current $table $device(M2) $vdd $r(R3) $vg2 $vin] * $r(R3)}]
    return [dict create vg2 $vg2 vin $vin i12 $i12 vs12 [expr {$i12 * $r(R12)}] vd2 $vd2]
}

# terminal voltages of each transistor as {vsb vds vgs}, magnitudes for the pfet
proc ::chimatch::predict::solve {table resistors sizes vdd} {
    variable transistors
    foreach name $transistors {
        set device($name) [device $table $sizes $name]
    }
    foreach name {R1 R3 R12 R5 R6} {
        set r($name) [resistor $resistors $sizes $name]
    }
    set space [namespace current]

    set cell [::chimatch::bias::solve $table $resistors $sizes $vdd]
    set vbn [dict get $cell vbn]
    set vbp [dict get $cell vbp]
    set vsgp [expr {$vdd - $vbp}]
    set input [input_side $table $resistors $sizes $vdd $vbn]
    dict with input {}

    # d3 with the active inductor's port, then the output node
    set d3 [::chimatch::dcpoint::solve $table $sizes vdd $vdd vbp $vbp r5 $r(R5) r6 $r(R6) \
        vout [expr {$vdd / 2}] low 0.0 high $vdd]
    set vd3 [dict get $d3 vd3]
    set top [expr {min($vd2, [::chimatch::dcpoint::top_vsb $table [lindex $device(M6) 0]])}]
    set vout [::chimatch::dcpoint::bisect [list ${space}::output_node $table $device(M5) $device(M6) $vdd $vd2 $vd3] \
        0.0 $top "V(out)"]

    set vx [dict get $d3 vx]
    set vy [dict get $d3 vy]
    set vz [dict get $d3 vz]
    set vs9 [dict get $d3 vs9]
    set vsg7 [expr {$vdd - $vx}]
    set bias [dict merge [dict get $cell bias] [dict create \
        M1 [list 0.0 $vg2 $vbn] \
        M12 [list $vs12 [expr {$vin - $vs12}] [expr {$vbn - $vs12}]] \
        M2 [list $vin [expr {$vd2 - $vin}] [expr {$vg2 - $vin}]] \
        M3 [list 0.0 $vd3 $vd3] \
        M4 [list 0.0 [expr {$vdd - $vd3}] $vsgp] \
        M5 [list 0.0 $vout $vd3] \
        M6 [list $vout [expr {$vdd - $vout}] [expr {$vd2 - $vout}]] \
        M7 [list 0.0 $vsg7 $vsg7] \
        M8 [list 0.0 $vx $vd3] \
        M9 [list $vs9 [expr {$vd3 - $vs9}] [expr {$vy - $vs9}]] \
        M10 [list 0.0 [expr {$vdd - $vy}] $vsg7] \
        M11 [list 0.0 $vz $vz]]]
    set nets [dict create vbn $vbn vbp $vbp g2 $vg2 in $vin s12 $vs12 d2 $vd2 d3 $vd3 out $vout]
    return [dict create bias $bias nets $nets devices [dict merge [dict get $cell devices] [array get device]] \
        resistors [dict merge [dict get $cell resistors] [array get r]] cell $cell]
}

# every transistor's operating point from the tables, the nets and the supply current
proc ::chimatch::predict::block {corner args} {
    variable columns
    variable extra
    variable idle
    variable off
    set options [dict merge [dict create tables [::chimatch::tables::folder] sizes {}] $args]
    set vdd [dict get [::chimatch::sim::corner $corner] vdd]
    set table [::chimatch::lookup::load $corner [dict get $options tables]]
    set resistors [::chimatch::lookup::resistors $corner [dict get $options tables]]
    set sizes [::chimatch::sizes::load [dict get $options sizes]]
    foreach name $idle {
        if {![dict exists $sizes $name.model]} {
            ::chimatch::fail "predict: the sizes have no $name.model"
        }
    }

    set solution [solve $table $resistors $sizes $vdd]
    set records [dict create]
    dict for {name terminals} [dict get $solution bias] {
        lassign $terminals vsb vds vgs
        lassign [dict get $solution devices $name] flavour length fingers
        set record [dict create model $flavour length $length fingers $fingers vgs $vgs vds $vds vsb $vsb]
        foreach column [concat $columns $extra] {
            if {$column eq "id"} {
                set value [::chimatch::dcpoint::current $table [dict get $solution devices $name] $vsb $vds $vgs]
            } else {
                set value [expr {$fingers * [::chimatch::lookup::value $table $flavour $length $vsb $vds $vgs $column]}]
            }
            dict set record $column $value
        }
        dict set record taylor [taylor $table [dict get $solution devices $name] $vsb $vds $vgs]
        dict set records $name $record
    }
    # the decoupling device has no drain-source voltage, and the start-up devices
    # are off once the loop runs; none of them is in the tables
    set terminals [dict merge [dict create MDEC [list 0.0 0.0 $vdd]] [dict get $solution cell startup]]
    foreach name $off {
        lassign [dict get $terminals $name] vsb vds vgs
        set record [dict create model [dict get $sizes $name.model] length [dict get $sizes $name.l] fingers nan \
            vgs $vgs vds $vds vsb $vsb]
        foreach column [concat $columns $extra] {
            dict set record $column [if {$column in {id gm gmb gds d2id d3id}} {string cat 0.0} else {string cat nan}]
        }
        dict set record taylor [dict create uu 0.0 uw 0.0 ww 0.0 uuu 0.0 uuw 0.0 uww 0.0 www 0.0]
        dict set records $name $record
    }

    set nets [dict get $solution nets]
    set r [dict get $solution resistors]
    set idd [dict get $solution cell idd]
    foreach name {M1 M2 M4 M6 M7 M10} {
        set idd [expr {$idd + [dict get $records $name id]}]
    }
    foreach name $idle {
        if {[string match res_*high_po_* [dict get $sizes $name.model]]} {
            dict set r $name [resistor $resistors $sizes $name]
        }
    }
    set capacitors [dict create]
    set mim [::chimatch::lookup::capacitors $corner [dict get $options tables]]
    foreach key [lsort [dict keys $sizes C*.w]] {
        set name [lindex [split $key .] 0]
        foreach field {l mult} {
            if {![dict exists $sizes $name.$field]} {
                ::chimatch::fail "predict: the sizes have no $name.$field"
            }
        }
        dict set capacitors $name [expr {[dict get $sizes $name.mult] * [::chimatch::lookup::capacitance $mim \
            cap_mim_m3_1 [dict get $sizes $name.w] [dict get $sizes $name.l]]}]
    }
    return [dict create corner $corner vdd $vdd temperature [dict get [::chimatch::sim::corner $corner] temp] \
        transistors $records nets $nets idd $idd resistors $r capacitors $capacitors \
        bias [dict remove [dict get $solution cell] bias devices resistors startup]]
}

# drain current derivatives of a whole device in its gate (u) and drain (w)
# voltages: along VGS from the table's columns, along VDS by central differences
# one grid step apart, because the table is linear between its VDS lines; the
# step shrinks near either end of the grid
proc ::chimatch::predict::taylor {table device vsb vds vgs} {
    lassign $device flavour length fingers
    set bylength [dict get $table $flavour]
    set byvsb [dict get $bylength [lindex [dict keys $bylength] 0]]
    set lines [lsort -real [dict keys [dict get $byvsb [lindex [dict keys $byvsb] 0]]]]
    set h [expr {min([lindex $lines 1] - [lindex $lines 0], $vds - [lindex $lines 0], [lindex $lines end] - $vds)}]
    if {$h < 1e-3} {
        ::chimatch::fail [format "predict: VDS %.3f V of a %s device leaves no room for its derivatives" $vds $flavour]
    }
    foreach column {gm gds d2id d3id} {
        foreach {key at} [list low [expr {$vds - $h}] mid $vds high [expr {$vds + $h}]] {
            set ${column}($key) [expr {$fingers * [::chimatch::lookup::value $table $flavour $length $vsb $at $vgs $column]}]
        }
    }
    return [dict create \
        uu $d2id(mid) \
        uw [expr {($gm(high) - $gm(low)) / (2 * $h)}] \
        ww [expr {($gds(high) - $gds(low)) / (2 * $h)}] \
        uuu $d3id(mid) \
        uuw [expr {($d2id(high) - $d2id(low)) / (2 * $h)}] \
        uww [expr {($gm(high) - 2 * $gm(mid) + $gm(low)) / ($h * $h)}] \
        www [expr {($gds(high) - 2 * $gds(mid) + $gds(low)) / ($h * $h)}]]
}

# tab-separated prediction in the units of the .op table
proc ::chimatch::predict::write {prediction path} {
    variable columns
    set scales {id 1e6 gm 1e3 gmb 1e3 gds 1e3 cgg 1e15 cgs 1e15 cgd 1e15 cdb 1e15 csb 1e15}
    set header {device model fingers vgs_v vds_v vsb_v id_ua gm_ms gmb_ms gds_ms cgg_ff cgs_ff cgd_ff cdb_ff csb_ff}
    set lines [list "# chimatch prediction, corner [dict get $prediction corner], written by chimatch predict" \
        [join $header \t]]
    dict for {name record} [dict get $prediction transistors] {
        set row [list $name [dict get $record model] [number [dict get $record fingers]]]
        foreach field {vgs vds vsb} {
            lappend row [format %.4f [dict get $record $field]]
        }
        foreach column $columns {
            set value [dict get $record $column]
            if {$value ne "nan"} {
                set value [number [expr {$value * [dict get $scales $column]}]]
            }
            lappend row $value
        }
        lappend lines [join $row \t]
    }
    dict for {net volts} [dict get $prediction nets] {
        lappend lines [format "net %s\t%.4f V" $net $volts]
    }
    lappend lines [format "supply current\t%.4g mA" [expr {[dict get $prediction idd] * 1e3}]]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc ::chimatch::predict::number {value} {
    if {$value eq "nan"} {return nan}
    return [format %.4g $value]
}

# short table for the terminal
proc ::chimatch::predict::summary {prediction} {
    set lines [list [format "%-6s %9s %7s %7s %8s %7s" device id_ua vgs_v vds_v gm_ms gm/id]]
    dict for {name record} [dict get $prediction transistors] {
        set id [dict get $record id]
        set gm [dict get $record gm]
        set ratio [expr {$id > 0 ? [format %.1f [expr {$gm / $id}]] : "-"}]
        lappend lines [format "%-6s %9.1f %7.3f %7.3f %8.3f %7s" $name [expr {$id * 1e6}] \
            [dict get $record vgs] [dict get $record vds] [expr {$gm * 1e3}] $ratio]
    }
    set nets {}
    dict for {net volts} [dict get $prediction nets] {
        lappend nets [format "%s %.3f" $net $volts]
    }
    lappend lines "nets (V): [join $nets {, }]"
    lappend lines [format "supply current %.3f mA" [expr {[dict get $prediction idd] * 1e3}]]
    return [join $lines \n]
}
