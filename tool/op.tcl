namespace eval ::chimatch::op {
    variable parameters {id gm gmbs gds vgs vds vdsat}
}

# subcircuits of a netlist as name -> {ports {...} entries {{instance model nodes} ...}}
proc ::chimatch::op::subcircuits {netlist} {
    if {![file readable $netlist]} {
        ::chimatch::fail "netlist $netlist is missing"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set circuits [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            dict set circuits $current [dict create ports $ports entries {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set names {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend names $word
            }
            set entries [dict get $circuits $current entries]
            lappend entries [list $first [lindex $names end] [lrange $names 0 end-1]]
            dict set circuits $current entries $entries
        }
    }
    return $circuits
}

# every kit transistor under a cell as {path model nets}; a net inside a
# subcircuit instance is named instance_net, as Magic names it when it extracts
proc ::chimatch::op::flat {circuits cell {prefix ""} {map {}}} {
    if {![dict exists $circuits $cell]} {
        ::chimatch::fail "no subcircuit $cell in the netlist"
    }
    set found {}
    foreach entry [dict get $circuits $cell entries] {
        lassign $entry instance model nodes
        set nets [lmap node $nodes {
            if {[dict exists $map $node]} {dict get $map $node} else {string cat [string map {. _} $prefix] $node}
        }]
        if {[dict exists $circuits $model]} {
            set ports [dict get $circuits $model ports]
            if {[llength $ports] != [llength $nets]} {
                ::chimatch::fail "$instance connects [llength $nets] nets to the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            lappend found {*}[flat $circuits $model $prefix$instance. $inner]
        } elseif {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            lappend found [list $prefix$instance $model $nets]
        }
    }
    return $found
}

proc ::chimatch::op::transistors {circuits cell} {
    return [lmap entry [flat $circuits $cell] {lrange $entry 0 1}]
}

# an extracted finger such as x12 keeps its x, because a vector name cannot start with a digit
proc ::chimatch::op::label {path} {
    set parts {}
    foreach part [split $path .] {
        set name [string range $part 1 end]
        lappend parts [expr {[string is alpha -strict [string index $name 0]] ? $name : $part}]
    }
    return [join $parts _]
}

# bench body that prints every transistor's operating point and the listed nets
proc ::chimatch::op::bench {transistors {nets {}}} {
    variable parameters
    set lines [list "* chimatch_lna operating point" \
        "vsupply vdd 0 {vdd}" \
        "xdut in out vdd 0 chimatch_lna" \
        ".control" "op"]
    foreach entry $transistors {
        lassign $entry path model
        set label [label $path]
        foreach parameter $parameters {
            lappend lines "let ${label}__$parameter = @m.xdut.$path.m$model\[$parameter\]"
            lappend lines "print ${label}__$parameter"
        }
    }
    foreach net $nets {
        set node [expr {$net in {in out vdd} ? $net : "xdut.$net"}]
        lappend lines "let net__$net = v($node)" "print net__$net"
    }
    lappend lines "let idd_ma = -i(vsupply)*1000" "print idd_ma" \
        "let v_in = v(in)" "print v_in" "let v_out = v(out)" "print v_out" ".endc" ".end"
    return [join $lines \n]
}

# operating point as {devices {label {path model nets values}} nets {net volts} idd_ma mA v_in V v_out V},
# each value in the simulator's units and as a magnitude
proc ::chimatch::op::measure {netlist cornername folder {nets {}}} {
    variable parameters
    set transistors [flat [subcircuits $netlist] chimatch_lna]
    if {[llength $transistors] == 0} {
        ::chimatch::fail "no transistor found in $netlist"
    }
    file mkdir $folder
    set benchfile [file join $folder op_bench.sp]
    set handle [open $benchfile w]
    puts $handle [bench $transistors $nets]
    close $handle
    set result [chimatch::sim::run $benchfile $netlist $cornername [file join $folder run_$cornername]]
    set figures [dict get $result figures]

    set devices [dict create]
    foreach entry $transistors {
        lassign $entry path model connections
        set label [label $path]
        set values [dict create]
        foreach parameter $parameters {
            set name ${label}__$parameter
            if {![dict exists $figures $name]} {
                ::chimatch::fail "the .op run printed no $name"
            }
            dict set values $parameter [expr {abs([dict get $figures $name])}]
        }
        dict set devices $label [dict create path $path model $model nets $connections values $values]
    }
    set voltages [dict create]
    foreach net $nets {
        if {![dict exists $figures net__$net]} {
            ::chimatch::fail "the .op run printed no voltage of $net"
        }
        dict set voltages $net [dict get $figures net__$net]
    }
    set measured [dict create devices $devices nets $voltages]
    foreach name {idd_ma v_in v_out} {
        if {![dict exists $figures $name]} {
            ::chimatch::fail "the .op run printed no $name"
        }
        dict set measured $name [dict get $figures $name]
    }
    return $measured
}

proc ::chimatch::op::table {netlist cornername folder} {
    variable parameters
    set measured [measure $netlist $cornername $folder]
    set rows [list [join {device model id_ua gm_ms gmb_ms gds_ms vgs_v vds_v vdsat_v} \t]]
    set scales {id 1e6 gm 1e3 gmbs 1e3 gds 1e3 vgs 1 vds 1 vdsat 1}
    dict for {label device} [dict get $measured devices] {
        set row [list $label [string range [dict get $device model] 14 end]]
        foreach parameter $parameters {
            lappend row [format %.4g [expr {[dict get $device values $parameter] * [dict get $scales $parameter]}]]
        }
        lappend rows [join $row \t]
    }
    set tablefile [file join $folder op_$cornername.tsv]
    set handle [open $tablefile w]
    puts $handle [join $rows \n]
    puts $handle [format "supply current\t%.4g mA" [dict get $measured idd_ma]]
    puts $handle [format "in\t%.4g V" [dict get $measured v_in]]
    puts $handle [format "out\t%.4g V" [dict get $measured v_out]]
    close $handle
    return $tablefile
}
