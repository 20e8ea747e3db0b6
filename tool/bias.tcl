namespace eval ::chimatch::bias {
    # instances that the cell's schematic repeats in parallel
    variable repeats {MCB 4 MPA 4 MPB 4 MPN 4}
    variable devices {MCA MCB MPA MPB MPN MON MNP MOP}
    # the start-up devices carry leakage only once the loop runs
    variable startup {MSG MSD MSU}
    # steps of the search for the running state, in volts across the core resistor
    variable search {0.005 0.02 0.6}
    # a gate line must filter a decade below 100 MHz
    variable corner_limit 10e6
    variable spread_limit 0.05
    variable corners {tt_27 ss_80 ff_m20 sf_m20 sf_80 fs_m20 fs_80}
    # lengths that the sizing chooses, and their search range in um
    variable chosen {RREFH.l {0.5 40} RP.l {0.5 40}}
}

proc ::chimatch::bias::device {table sizes name} {
    variable repeats
    set device [::chimatch::predict::device $table $sizes $name]
    if {[dict exists $repeats $name]} {
        lset device 2 [expr {[lindex $device 2] * [dict get $repeats $name]}]
    }
    return $device
}

proc ::chimatch::bias::diode_vsg {table device vdd current} {
    ::chimatch::dcpoint::bisect [list [namespace current]::diode_residual $table $device $current] \
        0.0 $vdd "VSG of a diode at [format %.3g $current] A"
}

proc ::chimatch::bias::diode_residual {table device current v} {
    expr {[::chimatch::dcpoint::current $table $device 0.0 $v $v] - $current}
}

# gate-source voltage of MCB for the core current, with its source at ns; the
# lookup moves VGS by the threshold step between VSB lines, so the search stays
# 0.3 V below the top of the grid
proc ::chimatch::bias::core_gate {table device vdd ns vds current} {
    ::chimatch::dcpoint::bisect [list [namespace current]::gate_residual $table $device $ns $vds $current] \
        0.0 [expr {$vdd - 0.3}] "VGS of MCB"
}

proc ::chimatch::bias::gate_residual {table device vsb vds current v} {
    expr {[::chimatch::dcpoint::current $table $device $vsb $vds $v] - $current}
}

# the core at a voltage ns across its resistor: MPA carries ns/r, MCB sets nr,
# and MPB must then deliver what the diode MCA takes
proc ::chimatch::bias::core_residual {table devices vdd r ns} {
    set current [expr {$ns / $r}]
    set vsg [diode_vsg $table [dict get $devices MPA] $vdd $current]
    set pr [expr {$vdd - $vsg}]
    if {$pr <= $ns} {
        ::chimatch::fail [format "bias: MCB has no drain voltage at %.3g A" $current]
    }
    set nr [expr {$ns + [core_gate $table [dict get $devices MCB] $vdd $ns [expr {$pr - $ns}] $current]}]
    expr {[::chimatch::dcpoint::current $table [dict get $devices MPB] 0.0 [expr {$vdd - $nr}] $vsg]
          - [::chimatch::dcpoint::current $table [dict get $devices MCA] 0.0 $nr $nr]}
}

# the running state is the first root above zero current; the residual is
# positive below it, where MCA needs more gate voltage than the resistor gives
proc ::chimatch::bias::core {table devices vdd r} {
    variable search
    lassign $search start step stop
    set function [list [namespace current]::core_residual $table $devices $vdd $r]
    set low $start
    if {[{*}$function $low] <= 0} {
        ::chimatch::fail [format "bias: the core has no running state above %.3g A" [expr {$low / $r}]]
    }
    for {set high [expr {$low + $step}]} {$high <= $stop + 1e-12} {set high [expr {$high + $step}]} {
        if {[{*}$function $high] <= 0} {
            return [::chimatch::dcpoint::falsi $function $low $high "V(ns) of the core" 1e-7]
        }
        set low $high
    }
    ::chimatch::fail [format "bias: the core finds no running state below %.3g V across its resistor" $stop]
}

proc ::chimatch::bias::mirror_residual {table source sink vdd vsg v} {
    expr {[::chimatch::dcpoint::current $table $source 0.0 [expr {$vdd - $v}] $vsg]
          - [::chimatch::dcpoint::current $table $sink 0.0 $v $v]}
}

# MOP feeds MNP and RP at pb
proc ::chimatch::bias::pb_residual {table mop mnp rp vdd nr v} {
    set vsg [expr {$vdd - $v}]
    expr {[::chimatch::dcpoint::current $table $mop 0.0 $vsg $vsg]
          - [::chimatch::dcpoint::current $table $mnp 0.0 $v $nr] - $v / $rp}
}

# the cell's nets, each device's terminals {vsb vds vgs} and its supply current
proc ::chimatch::bias::solve {table resistors sizes vdd} {
    variable devices
    set device [dict create]
    foreach name $devices {
        dict set device $name [device $table $sizes $name]
    }
    set r [dict create]
    foreach name {RREFX RREFH RP} {
        dict set r $name [::chimatch::predict::resistor $resistors $sizes $name]
    }
    set core [expr {[dict get $r RREFX] + [dict get $r RREFH]}]
    set space [namespace current]

    set ns [core $table $device $vdd $core]
    set iref [expr {$ns / $core}]
    set vsg [diode_vsg $table [dict get $device MPA] $vdd $iref]
    set pr [expr {$vdd - $vsg}]
    set nr [expr {$ns + [core_gate $table [dict get $device MCB] $vdd $ns [expr {$pr - $ns}] $iref]}]
    set nb [::chimatch::dcpoint::bisect [list ${space}::mirror_residual $table [dict get $device MPN] \
        [dict get $device MON] $vdd $vsg] 0.0 $vdd "V(nb) of MON"]
    set pb [::chimatch::dcpoint::bisect [list ${space}::pb_residual $table [dict get $device MOP] \
        [dict get $device MNP] [dict get $r RP] $vdd $nr] 0.0 $vdd "V(pb) of MOP"]

    set bias [dict create \
        MCA [list 0.0 $nr $nr] \
        MCB [list $ns [expr {$pr - $ns}] [expr {$nr - $ns}]] \
        MPA [list 0.0 $vsg $vsg] \
        MPB [list 0.0 [expr {$vdd - $nr}] $vsg] \
        MPN [list 0.0 [expr {$vdd - $nb}] $vsg] \
        MON [list 0.0 $nb $nb] \
        MNP [list 0.0 $pb $nr] \
        MOP [list 0.0 [expr {$vdd - $pb}] [expr {$vdd - $pb}]]]
    set idd 0.0
    foreach name {MPA MPB MPN MOP} {
        set idd [expr {$idd + [::chimatch::dcpoint::current $table [dict get $device $name] {*}[dict get $bias $name]]}]
    }
    # the start-up inverter's output su sits at vss while the loop runs
    set startup [dict create MSG [list 0.0 $vdd [expr {$vdd - $nr}]] MSD [list 0.0 0.0 $nr] MSU [list 0.0 $pr 0.0]]
    # the gate lines carry no DC current, so vbn and vbp are nb and pb
    return [dict create iref $iref idd $idd vbn $nb vbp $pb bias $bias devices $device resistors $r startup $startup \
        nets [dict create nr $nr pr $pr ns $ns nb $nb pb $pb]]
}

# corner frequency of each filtered gate line
proc ::chimatch::bias::filters {prediction} {
    variable corner_limit
    set result [dict create]
    foreach {line resistor capacitor} {vbn RFN CFN vbp RFP CFP} {
        set r [dict get $prediction resistors $resistor]
        set c [dict get $prediction capacitors $capacitor]
        set frequency [expr {1.0 / (2 * acos(-1) * $r * $c)}]
        dict set result $line [dict create resistor $resistor capacitor $capacitor r $r c $c \
            frequency $frequency held [expr {$frequency <= $corner_limit}]]
    }
    return $result
}

# branch figures from each device's id and gm, predicted or simulated
proc ::chimatch::bias::figures {iref devices vbn vbp idd} {
    set figures [dict create iref $iref]
    foreach name {MPN MON MNP MOP} {
        dict set figures $name.id [dict get $devices $name id]
    }
    dict set figures gm1 [dict get $devices M1 gm]
    dict set figures gm2 [dict get $devices M2 gm]
    dict set figures gm34 [expr {[dict get $devices M3 gm] + [dict get $devices M4 gm]}]
    dict set figures gm5 [dict get $devices M5 gm]
    return [dict merge $figures [dict create vbn $vbn vbp $vbp idd $idd]]
}

# each corner's gm against the first corner's, held within the spread limit
proc ::chimatch::bias::spread {table} {
    variable spread_limit
    set reference [lindex [dict keys $table] 0]
    set rows {}
    dict for {corner figures} $table {
        foreach name {gm1 gm2 gm34} {
            foreach value [list [dict get $table $reference $name] [dict get $figures $name]] {
                if {![string is double -strict $value] || [catch {expr {$value > 0}} positive] || !$positive} {
                    ::chimatch::fail "bias: $name at $corner is not a positive number ($value)"
                }
            }
            set ratio [expr {[dict get $figures $name] / [dict get $table $reference $name] - 1}]
            lappend rows [list $corner $name $ratio [expr {abs($ratio) <= $spread_limit}]]
        }
    }
    return $rows
}

# the predicted figures at every corner
proc ::chimatch::bias::corners {args} {
    variable corners
    set options [dict merge [dict create tables [::chimatch::tables::folder] sizes {} corners $corners] $args]
    set table [dict create]
    foreach corner [dict get $options corners] {
        set prediction [::chimatch::predict::block $corner tables [dict get $options tables] sizes [dict get $options sizes]]
        dict set table $corner [figures [dict get $prediction bias iref] [dict get $prediction transistors] \
            [dict get $prediction nets vbn] [dict get $prediction nets vbp] [dict get $prediction idd]]
    }
    return $table
}

# figures of .op runs of a netlist at every corner, fingers and repeats summed
proc ::chimatch::bias::simulated {netlist args} {
    variable corners
    set options [dict merge [dict create corners $corners folder {}] $args]
    set folder [dict get $options folder]
    if {$folder eq {}} {
        set folder [file join $::chimatch::root build bias [::chimatch::check::view $netlist]]
    }
    set names {}
    set table [dict create]
    foreach corner [dict get $options corners] {
        set measured [::chimatch::op::measure $netlist $corner [file join $folder $corner] {vbn vbp}]
        if {$names eq {}} {
            set names [::chimatch::check::design_names \
                [file join $::chimatch::root build netlist chimatch_lna.spice] [dict get $measured devices]]
        }
        set sums [::chimatch::check::simulated $measured $names]
        foreach name {MCB M1 M2 M3 M4 M5 MPN MON MNP MOP} {
            if {![dict exists $sums $name]} {
                ::chimatch::fail "bias: the .op run of $netlist at $corner has no transistor $name"
            }
        }
        set figures [figures [dict get $sums MCB id] $sums [dict get $measured nets vbn] [dict get $measured nets vbp] \
            [expr {[dict get $measured idd_ma] * 1e-3}]]
        dict set table $corner $figures
    }
    return $table
}

proc ::chimatch::bias::report {table title} {
    set reference [lindex [dict keys $table] 0]
    set lines [list $title [format "%-7s %8s %8s %8s %8s %8s %7s %7s %15s %15s %15s %8s %8s" \
        corner iref_ua mpn_ua mon_ua mnp_ua mop_ua vbn_v vbp_v gm1_ms gm2_ms gm34_ms gm5_ms idd_ma]]
    dict for {corner figures} $table {
        set row [format "%-7s %8.2f %8.2f %8.2f %8.2f %8.2f %7.4f %7.4f" $corner \
            [expr {[dict get $figures iref] * 1e6}] [expr {[dict get $figures MPN.id] * 1e6}] \
            [expr {[dict get $figures MON.id] * 1e6}] [expr {[dict get $figures MNP.id] * 1e6}] \
            [expr {[dict get $figures MOP.id] * 1e6}] [dict get $figures vbn] [dict get $figures vbp]]
        foreach name {gm1 gm2 gm34} {
            set value [dict get $figures $name]
            append row [format " %7.3f %+6.1f%%" [expr {$value * 1e3}] \
                [expr {100 * ($value / [dict get $table $reference $name] - 1)}]]
        }
        append row [format " %8.3f %8.3f" [expr {[dict get $figures gm5] * 1e3}] [expr {[dict get $figures idd] * 1e3}]]
        lappend lines $row
    }
    return [join $lines \n]
}

# spread rows judged against the pending list: {corner name ratio state}
proc ::chimatch::bias::verdict {rows pending view} {
    set listed [dict create]
    if {![file readable $pending]} {
        ::chimatch::fail "bias: the pending list $pending is missing"
    }
    foreach line [split [::chimatch::read_text $pending] \n] {
        if {[regexp {^predict:([a-z0-9_]+):([a-z]+):spread\((gm[0-9]+)\)\s} $line -> corner on name] && $on eq $view} {
            dict set listed $corner.$name 1
        }
    }
    set judged {}
    set errors {}
    foreach row $rows {
        lassign $row corner name ratio held
        set key $corner.$name
        set label "predict:$corner:$view:spread($name)"
        if {$held && [dict exists $listed $key]} {
            lappend errors "$label is on the pending list, but the spread holds ([format %+.1f [expr {$ratio * 100}]] %)"
            set state stale
        } elseif {$held} {
            set state held
        } elseif {[dict exists $listed $key]} {
            set state listed
        } else {
            lappend errors "$label misses ([format %+.1f [expr {$ratio * 100}]] %) and is not on the pending list"
            set state missed
        }
        lappend judged [list $corner $name $ratio $state]
        dict unset listed $key
    }
    foreach key [dict keys $listed] {
        lassign [split $key .] corner name
        lappend errors "predict:$corner:$view:spread($name) is on the pending list, but no run judged it"
    }
    return [list $judged $errors]
}

# branch currents of the present design at tt_27, from the sizes file's targets array
proc ::chimatch::bias::targets {{path {}}} {
    if {$path eq {}} {
        set path [::chimatch::sizes::default_path]
    }
    set result [::chimatch::sizes::read_array $path targets]
    foreach key {M2.id M4.id} {
        if {![dict exists $result $key]} {
            ::chimatch::fail "$path: the targets array has no $key"
        }
        set value [dict get $result $key]
        if {![string is double -strict $value] || [catch {expr {$value > 0}} positive] || !$positive} {
            ::chimatch::fail "$path: targets($key) is not a positive current ($value)"
        }
    }
    return $result
}

# vbn that sets M2's current and vbp that sets M4's current
proc ::chimatch::bias::levels {table resistors sizes vdd targets} {
    set space [namespace current]
    set vbn [::chimatch::dcpoint::falsi [list ${space}::m2_residual $table $resistors $sizes $vdd \
        [dict get $targets M2.id]] 0.6 1.0 "vbn for M2's current" 1e-6]
    set vbp [::chimatch::dcpoint::falsi [list ${space}::m4_residual $table $resistors $sizes $vdd \
        [dict get $targets M4.id]] 0.6 1.2 "vbp for M4's current" 1e-6]
    return [dict create vbn $vbn vbp $vbp]
}

proc ::chimatch::bias::m2_residual {table resistors sizes vdd current vbn} {
    set input [::chimatch::predict::input_side $table $resistors $sizes $vdd $vbn]
    expr {[dict get $input i12] - $current}
}

proc ::chimatch::bias::m4_residual {table resistors sizes vdd current vbp} {
    set d3 [::chimatch::dcpoint::solve $table $sizes vdd $vdd vbp $vbp \
        r5 [::chimatch::predict::resistor $resistors $sizes R5] r6 [::chimatch::predict::resistor $resistors $sizes R6] \
        vout [expr {$vdd / 2}] low 0.0 high $vdd]
    set m4 [::chimatch::predict::device $table $sizes M4]
    expr {[::chimatch::dcpoint::current $table $m4 0.0 [expr {$vdd - [dict get $d3 vd3]}] [expr {$vdd - $vbp}]] - $current}
}

proc ::chimatch::bias::level_residual {table resistors sizes vdd key net target length} {
    dict set sizes $key $length
    set cell [solve $table $resistors $sizes $vdd]
    expr {[dict get $cell $net] - $target}
}

# a bracket of the root, widened from the present length towards it in steps
# of 25 %, because far from it the cell can lose its running state
proc ::chimatch::bias::bracket {function start limits what} {
    lassign $limits least most
    set at_start [{*}$function $start]
    if {$at_start == 0} {
        return [list $start $start]
    }
    set next [expr {min($start * 1.25, $most)}]
    set at_next [{*}$function $next]
    if {($at_next > 0) != ($at_start > 0)} {
        return [list $start $next]
    }
    set factor [expr {abs($at_next) < abs($at_start) ? 1.25 : 0.8}]
    set here $start
    set at_here $at_start
    for {set step 0} {$step < 20} {incr step} {
        set there [expr {min(max($here * $factor, $least), $most)}]
        if {$there == $here} break
        set at_there [{*}$function $there]
        if {($at_there > 0) != ($at_here > 0)} {
            return [lsort -real [list $here $there]]
        }
        set here $there
        set at_here $at_there
    }
    ::chimatch::fail [format "bias: no %s between %g and %g um" $what $least $most]
}

# RREFH sets the reference current so that the vbn diode gives vbn, and RP
# adds to MOP's current until it gives vbp; both at tt_27
proc ::chimatch::bias::size {args} {
    variable chosen
    set options [dict merge [dict create tables [::chimatch::tables::folder] sizes {} corner tt_27] $args]
    set corner [dict get $options corner]
    set vdd [dict get [::chimatch::sim::corner $corner] vdd]
    set table [::chimatch::lookup::load $corner [dict get $options tables]]
    set resistors [::chimatch::lookup::resistors $corner [dict get $options tables]]
    set sizes [::chimatch::sizes::load [dict get $options sizes]]
    set targets [targets [dict get $options sizes]]
    set levels [levels $table $resistors $sizes $vdd $targets]
    set space [namespace current]

    set lengths [dict create]
    foreach {key net} {RREFH.l vbn RP.l vbp} {
        set function [list ${space}::level_residual $table $resistors $sizes $vdd $key $net [dict get $levels $net]]
        lassign [bracket $function [dict get $sizes $key] [dict get $chosen $key] "$key for $net"] low high
        set length [::chimatch::dcpoint::falsi $function $low $high "$key for $net" 1e-4]
        # the layout grid is 5 nm
        set length [expr {round($length / 0.005) * 0.005}]
        dict set sizes $key $length
        dict set lengths $key $length
    }
    return [dict create levels $levels lengths $lengths targets $targets \
        cell [solve $table $resistors $sizes $vdd]]
}

# replaces the chosen lengths in the sizes file, each on its own line
proc ::chimatch::bias::write {path lengths} {
    set text [::chimatch::read_text $path]
    dict for {key value} $lengths {
        set pattern "(\\m[string map {. \\.} $key]\\s+)\[0-9.eE+-\]+"
        set count [regsub -all $pattern $text "\\1[format %.3f $value]" text]
        if {$count != 1} {
            ::chimatch::fail "$path: $key stands $count times, not once"
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
