namespace eval ::chimatch::op {
    variable parameters {id gm gmbs gds vgs vds vdsat}
}

# subcircuits of a netlist as name -> list of {instance model}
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
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set circuits $current {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                set model $word
            }
            dict lappend circuits $current [list $first $model]
        }
    }
    return $circuits
}

# every kit transistor under a cell, as {path model}
proc ::chimatch::op::transistors {circuits cell {prefix ""}} {
    if {![dict exists $circuits $cell]} {
        ::chimatch::fail "no subcircuit $cell in the netlist"
    }
    set found {}
    foreach entry [dict get $circuits $cell] {
        lassign $entry instance model
        if {[dict exists $circuits $model]} {
            lappend found {*}[transistors $circuits $model $prefix$instance.]
        } elseif {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            lappend found [list $prefix$instance $model]
        }
    }
    return $found
}

proc ::chimatch::op::label {path} {
    set parts {}
    foreach part [split $path .] {
        lappend parts [string range $part 1 end]
    }
    return [join $parts _]
}

# bench body that prints every transistor's operating point
proc ::chimatch::op::bench {transistors} {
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
    lappend lines "let idd_ma = -i(vsupply)*1000" "print idd_ma" \
        "let v_in = v(in)" "print v_in" "let v_out = v(out)" "print v_out" ".endc" ".end"
    return [join $lines \n]
}

proc ::chimatch::op::table {netlist cornername folder} {
    variable parameters
    set transistors [transistors [subcircuits $netlist] chimatch_lna]
    if {[llength $transistors] == 0} {
        ::chimatch::fail "no transistor found in $netlist"
    }
    file mkdir $folder
    set benchfile [file join $folder op_bench.sp]
    set handle [open $benchfile w]
    puts $handle [bench $transistors]
    close $handle
    set result [chimatch::sim::run $benchfile $netlist $cornername [file join $folder run_$cornername]]
    set figures [dict get $result figures]

    set rows [list [join {device model id_ua gm_ms gmb_ms gds_ms vgs_v vds_v vdsat_v} \t]]
    set scales {id 1e6 gm 1e3 gmbs 1e3 gds 1e3 vgs 1 vds 1 vdsat 1}
    foreach entry $transistors {
        lassign $entry path model
        set label [label $path]
        set row [list $label [string range $model 14 end]]
        foreach parameter $parameters {
            set name ${label}__$parameter
            if {![dict exists $figures $name]} {
                ::chimatch::fail "the .op run printed no $name"
            }
            lappend row [format %.4g [expr {abs([dict get $figures $name]) * [dict get $scales $parameter]}]]
        }
        lappend rows [join $row \t]
    }
    foreach name {idd_ma v_in v_out} {
        if {![dict exists $figures $name]} {
            ::chimatch::fail "the .op run printed no $name"
        }
    }
    set tablefile [file join $folder op_$cornername.tsv]
    set handle [open $tablefile w]
    puts $handle [join $rows \n]
    puts $handle [format "supply current\t%.4g mA" [dict get $figures idd_ma]]
    puts $handle [format "in\t%.4g V" [dict get $figures v_in]]
    puts $handle [format "out\t%.4g V" [dict get $figures v_out]]
    close $handle
    return $tablefile
}
