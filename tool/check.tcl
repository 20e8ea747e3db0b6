namespace eval ::chimatch::check {
    # gm within 10 % of the .op and S21 within 2 dB of the sp bench are the
    # specification's acceptance; the other tolerances are the project's own
    variable tolerances {
        gm   {relative 0.10 floor 1e-6 owner specification}
        id   {relative 0.10 floor 1e-8 owner project}
        idd  {relative 0.10 floor 0.0 owner project}
        v    {absolute 0.05 owner project}
        s21  {absolute 2.0 owner specification}
        s11  {absolute 3.0 owner project}
        nf   {absolute 0.5 owner project}
        iip3 {absolute 3.0 owner project}
    }
    variable units {gm {1e3 mS} id {1e6 uA} idd {1e3 mA} v {1 V} s11 {1 dB} s21 {1 dB} nf {1 dB} iip3 {1 dBm}}

    # scale, unit and formats of an absolute difference and of its bound
    variable differences {
        v    {1e3 mV %+.1f %.0f}
        s11  {1 dB %+.2f %.1f}
        s21  {1 dB %+.2f %.1f}
        nf   {1 dB %+.2f %.1f}
        iip3 {1 dB %+.2f %.1f}
    }

    variable benches {sp benches/sp.sp noise benches/noise.sp twotone benches/twotone.sp}

    # frequencies in Hz of the figures held against the response
    variable spots {s11 {1e8 6e8 1.2e9} s21 {6e8} nf {2e8 6e8 1.2e9}}
    variable bench_of {s11 sp s21 sp nf noise}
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
            # instances repeated in parallel (MCB1 to MCB4) count as one device;
            # M1 and M2 are no such pair, so the name must keep letters after M
            set other [dict get $names $key]
            set base [regsub {\d+$} $name {}]
            if {![regexp {^M[A-Z]+$} $base] || $base ne [regsub {\d+$} $other {}]} {
                ::chimatch::fail "check: $other and $name share their nets in $schematic"
            }
            set name $base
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
# difference relative for currents and gm, in volts for nets and in dB for the
# small-signal figures
proc ::chimatch::check::judge {row} {
    lassign $row figure kind predicted simulated
    foreach value [list $predicted $simulated] {
        if {![finite $value]} {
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
        # the spread of gm over the corners belongs to chimatch bias
        if {[string match spread(*) $figure]} continue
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

# the row of a kind whose difference is greatest in size; a device whose
# simulated figure lies under the floor (a start-up device's leakage) is passed over
proc ::chimatch::check::worst {rows kind} {
    set found {}
    set tolerance [tolerance $kind]
    foreach row $rows {
        if {[lindex $row 1] ne $kind} continue
        if {[dict exists $tolerance floor] && abs([lindex $row 3]) < [dict get $tolerance floor]} continue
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
    variable differences
    lassign $row figure kind predicted simulated difference state
    lassign [dict get $units $kind] scale unit
    set tolerance [tolerance $kind]
    if {[dict exists $tolerance absolute]} {
        lassign [dict get $differences $kind] difference_scale difference_unit shown_format bound_format
        set shown "[format $shown_format [expr {$difference * $difference_scale}]] $difference_unit"
        set bound "[format $bound_format [expr {[dict get $tolerance absolute] * $difference_scale}]] $difference_unit"
    } else {
        set shown [expr {$difference == Inf ? "inf" : [format "%+.1f %%" [expr {$difference * 100}]]}]
        set bound [format "%.0f %%" [expr {[dict get $tolerance relative] * 100}]]
    }
    format "%-12s %10.4g %10.4g %-3s %10s %6s  %s" $figure [expr {$predicted * $scale}] \
        [expr {$simulated * $scale}] $unit $shown $bound $state
}

proc ::chimatch::check::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs(double($value))}} size]
        && $size != Inf}]
}

proc ::chimatch::check::label {frequency} {
    return [format %gGHz [expr {$frequency / 1e9}]]
}

# names of the figures that the benches add
proc ::chimatch::check::response_figures {} {
    variable spots
    set figures {}
    dict for {kind frequencies} $spots {
        foreach frequency $frequencies {
            lappend figures ${kind}([label $frequency])
        }
    }
    return [lappend figures iip3]
}

# value of a curve (frequency in Hz to dB) at a frequency, matched to 1 ppm
proc ::chimatch::check::at {curve frequency what} {
    if {[catch {dict size $curve}]} {
        ::chimatch::fail "check: $what is not a list of frequencies and values"
    }
    dict for {point value} $curve {
        if {[finite $point] && abs($point - $frequency) <= 1e-6 * $frequency} {
            return $value
        }
    }
    ::chimatch::fail "check: $what has no value at [label $frequency]"
}

# rows of the small-signal figures as {figure kind predicted simulated}; both
# arguments hold s11, s21 and nf curves and iip3 in dBm
proc ::chimatch::check::response_pairs {response simulated} {
    variable spots
    set rows {}
    dict for {kind frequencies} $spots {
        foreach source [list $response $simulated] side {predicted simulated} {
            if {![dict exists $source $kind]} {
                ::chimatch::fail "check: the $side response has no $kind"
            }
        }
        foreach frequency $frequencies {
            lappend rows [list ${kind}([label $frequency]) $kind \
                [at [dict get $response $kind] $frequency "the predicted $kind"] \
                [at [dict get $simulated $kind] $frequency "the simulated $kind"]]
        }
    }
    foreach source [list $response $simulated] side {predicted simulated} {
        if {![dict exists $source iip3]} {
            ::chimatch::fail "check: the $side response has no iip3"
        }
    }
    lappend rows [list iip3 iip3 [dict get $response iip3] [dict get $simulated iip3]]
    return $rows
}

# level of each tone in dBm, from the two-tone deck's .param pdbm
proc ::chimatch::check::tone_level {benchfile} {
    set text [::chimatch::read_text $benchfile]
    if {![regexp -nocase {(?n)^[ \t]*\.param[ \t]+pdbm[ \t]*=[ \t]*(\S+)} $text -> level]} {
        ::chimatch::fail "check: $benchfile sets no .param pdbm, the level of each tone"
    }
    if {![finite $level]} {
        ::chimatch::fail "check: .param pdbm of $benchfile is not a number ($level)"
    }
    return $level
}

# input-referred third-order intercept in dBm, from the output powers of one
# tone and of its third-order product
proc ::chimatch::check::iip3 {pdbm fund im3} {
    foreach name {pdbm fund im3} {
        if {![finite [set $name]]} {
            ::chimatch::fail "check: $name of the two-tone is not a number ([set $name])"
        }
    }
    return [expr {$pdbm + ($fund - $im3) / 2.0}]
}

# one figure of a bench run; sim::run keeps only lines with a number, so a
# garbled value is looked up in the log to name it
proc ::chimatch::check::bench_value {run name} {
    set bench [dict get $run bench]
    set figures [dict get $run figures]
    if {[dict exists $figures $name]} {
        set value [dict get $figures $name]
        if {![finite $value]} {
            ::chimatch::fail "check: $name of $bench is not a number ($value)"
        }
        return $value
    }
    set log [dict get $run log]
    if {[file readable $log]} {
        foreach line [split [::chimatch::read_text $log] \n] {
            if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$} $line -> found value] && $found eq $name} {
                ::chimatch::fail "check: $name of $bench is not a number ($value), see $log"
            }
        }
    }
    ::chimatch::fail "check: $bench printed no $name, see $log"
}

proc ::chimatch::check::bench_name {kind frequency} {
    return ${kind}_[format %.0f [expr {$frequency / 1e6}]]m_db
}

# simulated response from the runs of the three benches, in the form of the predicted one
proc ::chimatch::check::simulated_response {runs pdbm} {
    variable spots
    variable bench_of
    set result [dict create]
    dict for {kind frequencies} $spots {
        set run [dict get $runs [dict get $bench_of $kind]]
        foreach frequency $frequencies {
            dict set result $kind $frequency [bench_value $run [bench_name $kind $frequency]]
        }
    }
    set twotone [dict get $runs twotone]
    dict set result iip3 [iip3 $pdbm [bench_value $twotone fund_dbm] [bench_value $twotone im3_dbm]]
    foreach name {k_min k_min_hz} {
        dict set result $name [bench_value [dict get $runs sp] $name]
    }
    return $result
}

proc ::chimatch::check::stability_line {k_min frequency} {
    foreach value [list $k_min $frequency] {
        if {![finite $value]} {
            ::chimatch::fail "check: the least Rollett K or its frequency is not a number ($value)"
        }
    }
    format "least Rollett K %.3f at %.3g GHz, 0.05 to 6 GHz, not predicted" $k_min [expr {$frequency / 1e9}]
}

# prediction against .op of one netlist at one corner, and unless dc_only is
# set, the predicted response against the sp, noise and two-tone benches
proc ::chimatch::check::run {corner args} {
    variable benches
    set root $::chimatch::root
    set defaults [dict create \
        netlist [file join $root build netlist chimatch_lna.spice] \
        schematic [file join $root build netlist chimatch_lna.spice] \
        pending [file join $root signoff pending] \
        tables [::chimatch::tables::folder] sizes {} dc_only 0 response {}]
    if {[llength $args] % 2} {
        ::chimatch::fail "check: options come in pairs: $args"
    }
    foreach name [dict keys $args] {
        if {![dict exists $defaults $name]} {
            ::chimatch::fail "check: unknown option $name (known: [dict keys $defaults])"
        }
    }
    set options [dict merge $defaults $args]
    set dc_only [dict get $options dc_only]
    if {![string is boolean -strict $dc_only]} {
        ::chimatch::fail "check: dc_only must be 0 or 1, not '$dc_only'"
    }
    set netlist [dict get $options netlist]
    set view [view $netlist]
    set folder [file join $root build check ${corner}_$view]
    set listed [listed [dict get $options pending] $corner $view]
    set prediction [::chimatch::predict::block $corner tables [dict get $options tables] sizes [dict get $options sizes]]

    set started {}
    set unchecked {}
    if {$dc_only} {
        # a listed bench figure must stand where a full check holds it, or it goes stale unseen
        foreach figure [response_figures] {
            if {[dict exists $listed $figure]} {
                lappend unchecked "predict:$corner:$view:$figure is on the pending list, and a check with dc_only does not run its bench"
                dict unset listed $figure
            }
        }
    } else {
        set response [dict get $options response]
        if {$response eq {} && $view eq "schematic"} {
            set response [::chimatch::response::block $prediction]
        } elseif {$response eq {}} {
            # a layout's own wiring capacitance is part of its prediction
            set response [::chimatch::response::block $prediction netlist $netlist]
        }
        set pdbm [tone_level [file join $root [dict get $benches twotone]]]
        ::chimatch::sim::corner $corner
        if {![file readable $netlist]} {
            ::chimatch::fail "netlist $netlist is missing"
        }
        dict for {name bench} $benches {
            lappend started [::chimatch::sim::start [file join $root $bench] $netlist $corner [file join $folder $name]]
        }
    }

    try {
        set measured [::chimatch::op::measure $netlist $corner $folder [dict keys [dict get $prediction nets]]]
    } on error {message failure} {
        foreach run $started {
            catch {::chimatch::sim::finish $run}
        }
        return -options $failure $message
    }
    set runs [dict create]
    foreach name [dict keys $benches] run $started {
        if {$run ne {}} {
            dict set runs $name [dict merge [::chimatch::sim::finish $run] \
                [dict create bench [file join $root [dict get $benches $name]]]]
        }
    }

    set names [design_names [dict get $options schematic] [dict get $measured devices]]
    set pairs [pairs $prediction [simulated $measured $names] [dict get $measured nets] \
        [expr {[dict get $measured idd_ma] * 1e-3}]]
    set result [dict create corner $corner view $view prediction $prediction]
    if {!$dc_only} {
        set simulated [simulated_response $runs $pdbm]
        lappend pairs {*}[response_pairs $response $simulated]
        dict set result response $response
        dict set result simulated $simulated
        dict set result seconds [dict map {name run} $runs {dict get $run seconds}]
    }
    lassign [verdict [lmap row $pairs {judge $row}] $listed $corner $view] rows errors
    dict set result rows $rows
    dict set result errors [concat $unchecked $errors]
    return $result
}

proc ::chimatch::check::report {result} {
    variable differences
    set lines [list "check of the prediction, corner [dict get $result corner], [dict get $result view] netlist" \
        [format "%-12s %10s %10s %-3s %10s %6s  %s" figure predicted simulated "" difference bound state]]
    set counts [dict create held 0 missed 0 listed 0]
    set rows [dict get $result rows]
    foreach row $rows {
        lappend lines [format_row $row]
        dict incr counts [lindex $row end]
    }
    foreach kind {id gm} {
        set row [worst $rows $kind]
        lappend lines [format "worst %s: %s %+.1f %%" $kind [lindex $row 0] [expr {[lindex $row 4] * 100}]]
    }
    if {[dict exists $result simulated]} {
        foreach kind {s11 s21 nf iip3} {
            set row [worst $rows $kind]
            lassign [dict get $differences $kind] scale unit shown_format
            lappend lines [format "worst %s: %s $shown_format %s" $kind [lindex $row 0] [expr {[lindex $row 4] * $scale}] $unit]
        }
        lappend lines [stability_line [dict get $result simulated k_min] [dict get $result simulated k_min_hz]]
        lappend lines [join [lmap {name seconds} [dict get $result seconds] {format "%s %.1f s" $name $seconds}] ", "]
    }
    lappend lines "[dict get $counts held] held, [dict get $counts listed] listed misses, [dict get $counts missed] unlisted misses"
    foreach error [dict get $result errors] {
        lappend lines "error: $error"
    }
    return [join $lines \n]
}
