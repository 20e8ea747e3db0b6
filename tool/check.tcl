namespace eval ::chimatch::check {
    # gm within 10 % of the .op is the specification's acceptance; the other
    # tolerances are the project's own
    variable tolerances {
        gm  {relative 0.10 floor 1e-6 owner specification}
        id  {relative 0.10 floor 1e-8 owner project}
        idd {relative 0.10 floor 0.0 owner project}
        v   {absolute 0.05 owner project}
    }
    variable units {gm {1e3 mS} id {1e6 uA} idd {1e3 mA} v {1 V}}
}

proc ::chimatch::check::tolerance {kind} {
    variable tolerances
    if {![dict exists $tolerances $kind]} {
        ::chimatch::fail "check: no tolerance for figures of kind $kind"
    }
    return [dict get $tolerances $kind]
}

# a transistor is known by its flavour, gate net and the pair of its drain and source nets
proc ::chimatch::check::key {model nets} {
    lassign $nets drain gate source
    return [list $model $gate [lsort [list $drain $source]]]
}

# design name of each simulated transistor (an extracted finger included), found
# through the schematic's nets
proc ::chimatch::check::design_names {schematic simulated} {
    set names [dict create]
    foreach entry [::chimatch::op::flat [::chimatch::op::subcircuits $schematic] chimatch_lna] {
        lassign $entry path model nets
        set name [string toupper [string range [lindex [split $path .] end] 1 end]]
        set key [key $model $nets]
        if {[dict exists $names $key]} {
            ::chimatch::fail "check: [dict get $names $key] and $name share their nets in $schematic"
        }
        dict set names $key $name
    }
    set result [dict create]
    dict for {label device} $simulated {
        set key [key [dict get $device model] [dict get $device nets]]
        if {![dict exists $names $key]} {
            ::chimatch::fail "check: simulated device $label ([dict get $device path]) matches no transistor of the schematic"
        }
        dict set result $label [dict get $names $key]
    }
    return $result
}

# simulated figures per design transistor, fingers summed
proc ::chimatch::check::simulated {measured names} {
    set sums [dict create]
    dict for {label device} [dict get $measured devices] {
        set name [dict get $names $label]
        foreach parameter {id gm} {
            set value [dict get $device values $parameter]
            if {[dict exists $sums $name $parameter]} {
                set value [expr {[dict get $sums $name $parameter] + $value}]
            }
            dict set sums $name $parameter $value
        }
    }
    return $sums
}

# figure rows as {figure kind predicted simulated}
proc ::chimatch::check::pairs {prediction sums nets idd} {
    set rows {}
    dict for {name record} [dict get $prediction transistors] {
        if {![dict exists $sums $name]} {
            ::chimatch::fail "check: the .op run has no transistor $name"
        }
        foreach kind {id gm} {
            lappend rows [list $name.$kind $kind [dict get $record $kind] [dict get $sums $name $kind]]
        }
    }
    dict for {net volts} [dict get $prediction nets] {
        if {![dict exists $nets $net]} {
            ::chimatch::fail "check: the .op run has no voltage of $net"
        }
        lappend rows [list v($net) v $volts [dict get $nets $net]]
    }
    lappend rows [list idd idd [dict get $prediction idd] $idd]
    return $rows
}

# one row judged: {figure kind predicted simulated difference state}, the
# difference relative for currents and gm and in volts for nets
proc ::chimatch::check::judge {row} {
    lassign $row figure kind predicted simulated
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            ::chimatch::fail "check: $figure has a value that is not a number ($value)"
        }
    }
    set tolerance [tolerance $kind]
    set error [expr {$predicted - $simulated}]
    if {[dict exists $tolerance absolute]} {
        set held [expr {abs($error) <= [dict get $tolerance absolute]}]
        set difference $error
    } else {
        set bound [expr {max([dict get $tolerance relative] * abs($simulated), [dict get $tolerance floor])}]
        set held [expr {abs($error) <= $bound}]
        set difference [expr {$simulated == 0 ? 0.0 : $error / abs($simulated)}]
        if {$simulated == 0 && $error != 0} {
            set difference Inf
        }
    }
    return [list $figure $kind $predicted $simulated $difference [expr {$held ? "held" : "missed"}]]
}

# listed prediction misses of one corner and view, from the pending list
proc ::chimatch::check::listed {path corner view} {
    if {![file readable $path]} {
        ::chimatch::fail "check: the pending list $path is missing"
    }
    set figures [dict create]
    foreach line [split [::chimatch::read_text $path] \n] {
        set name [lindex [regexp -inline {^\S+} $line] 0]
        if {![string match predict:* $name] || [string first * $name] >= 0} continue
        set parts [split $name :]
        if {[llength $parts] != 4} {
            ::chimatch::fail "check: cannot read the pending row '$name' (predict:CORNER:VIEW:FIGURE)"
        }
        lassign $parts unused row_corner row_view figure
        if {$row_corner eq $corner && $row_view eq $view} {
            dict set figures $figure [string trim [string range $line [string length $name] end]]
        }
    }
    return $figures
}

# judged rows against the list: an unlisted miss and a listed figure that holds
# or no longer exists are both errors, so that the list stays true
proc ::chimatch::check::verdict {rows listed corner view} {
    set result {}
    set errors {}
    set seen {}
    foreach row $rows {
        set figure [lindex $row 0]
        set state [lindex $row end]
        set row_name predict:$corner:$view:$figure
        lappend seen $figure
        if {$state eq "missed"} {
            if {[dict exists $listed $figure]} {
                set state listed
            } else {
                lappend errors "$row_name misses and is not on the pending list"
            }
        } elseif {[dict exists $listed $figure]} {
            lappend errors "$row_name is on the pending list but holds"
        }
        lappend result [lreplace $row end end $state]
    }
    foreach figure [dict keys $listed] {
        if {$figure ni $seen} {
            lappend errors "predict:$corner:$view:$figure is on the pending list but no such figure is checked"
        }
    }
    return [list $result $errors]
}

# the row of a kind whose difference is greatest in size
proc ::chimatch::check::worst {rows kind} {
    set found {}
    foreach row $rows {
        if {[lindex $row 1] ne $kind} continue
        if {$found eq {} || abs([lindex $row 4]) > abs([lindex $found 4])} {
            set found $row
        }
    }
    if {$found eq {}} {
        ::chimatch::fail "check: no figure of kind $kind"
    }
    return $found
}

proc ::chimatch::check::view {netlist} {
    set schematic [file join $::chimatch::root build netlist chimatch_lna.spice]
    if {[file normalize $netlist] eq [file normalize $schematic]} {
        return schematic
    }
    return [file tail [file dirname [file normalize $netlist]]]
}

proc ::chimatch::check::format_row {row} {
    variable units
    lassign $row figure kind predicted simulated difference state
    lassign [dict get $units $kind] scale unit
    set tolerance [tolerance $kind]
    if {[dict exists $tolerance absolute]} {
        set shown [format "%+.1f mV" [expr {$difference * 1e3}]]
        set bound [format "%.0f mV" [expr {[dict get $tolerance absolute] * 1e3}]]
    } else {
        set shown [expr {$difference == Inf ? "inf" : [format "%+.1f %%" [expr {$difference * 100}]]}]
        set bound [format "%.0f %%" [expr {[dict get $tolerance relative] * 100}]]
    }
    format "%-10s %10.4g %10.4g %-3s %10s %6s  %s" $figure [expr {$predicted * $scale}] \
        [expr {$simulated * $scale}] $unit $shown $bound $state
}

# prediction against .op of one netlist at one corner
proc ::chimatch::check::run {corner args} {
    set root $::chimatch::root
    set options [dict merge [dict create \
        netlist [file join $root build netlist chimatch_lna.spice] \
        schematic [file join $root build netlist chimatch_lna.spice] \
        pending [file join $root signoff pending] \
        tables [::chimatch::tables::folder] sizes {}] $args]
    set netlist [dict get $options netlist]
    set view [view $netlist]
    set listed [listed [dict get $options pending] $corner $view]
    set prediction [::chimatch::predict::block $corner tables [dict get $options tables] sizes [dict get $options sizes]]
    set measured [::chimatch::op::measure $netlist $corner [file join $root build check ${corner}_$view] \
        [dict keys [dict get $prediction nets]]]
    set names [design_names [dict get $options schematic] [dict get $measured devices]]
    set rows [lmap row [pairs $prediction [simulated $measured $names] [dict get $measured nets] \
        [expr {[dict get $measured idd_ma] * 1e-3}]] {judge $row}]
    lassign [verdict $rows $listed $corner $view] rows errors
    return [dict create corner $corner view $view rows $rows errors $errors prediction $prediction]
}

proc ::chimatch::check::report {result} {
    set lines [list "check of the prediction, corner [dict get $result corner], [dict get $result view] netlist" \
        [format "%-10s %10s %10s %-3s %10s %6s  %s" figure predicted simulated "" difference bound state]]
    set counts [dict create held 0 missed 0 listed 0]
    foreach row [dict get $result rows] {
        lappend lines [format_row $row]
        dict incr counts [lindex $row end]
    }
    foreach kind {id gm} {
        set row [worst [dict get $result rows] $kind]
        lappend lines [format "worst %s: %s %+.1f %%" $kind [lindex $row 0] [expr {[lindex $row 4] * 100}]]
    }
    lappend lines "[dict get $counts held] held, [dict get $counts listed] listed misses, [dict get $counts missed] unlisted misses"
    foreach error [dict get $result errors] {
        lappend lines "error: $error"
    }
    return [join $lines \n]
}
