source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch netlist]
set built [run sh xschem/netlist.sh $folder]
set netlist_file [file join $folder chimatch_lna.spice]
set reference [read_netlist [file join $cases chimatch_lna_reference.spice]]

proc netlist {} {
    return [read_netlist $::netlist_file]
}

proc param {params key} {
    if {[dict exists $params $key]} {
        return [dict get $params $key]
    }
    return {}
}

proc check {name} {
    return [run sh xschem/netlist.sh --check [file join $::cases $name]]
}

# schematic netlist

test netlist-1.1 {netlist.sh writes the netlist} -body {
    list [lindex $built 0] [file isfile $netlist_file]
} -result {0 1}

test netlist-1.2 {no tcleval( or @ is left in the netlist} -body {
    set left {}
    foreach line [split [read_file $netlist_file] \n] {
        if {[string index $line 0] ne "*" && [regexp {tcleval\(|@} $line]} {
            lappend left $line
        }
    }
    set left
} -result {}

test netlist-1.3 {subcircuits and their ports match the reference} -body {
    set netlist [netlist]
    set wrong {}
    foreach subckt [lsort [dict keys $reference]] {
        if {![dict exists $netlist $subckt]} {
            lappend wrong "$subckt missing"
        } elseif {[dict get $netlist $subckt ports] ne [dict get $reference $subckt ports]} {
            lappend wrong "$subckt ports [dict get $netlist $subckt ports]"
        }
    }
    foreach subckt [dict keys $netlist] {
        if {![dict exists $reference $subckt]} {
            lappend wrong "$subckt not in the reference"
        }
    }
    set wrong
} -result {}

test netlist-1.4 {devices, nets and models match the reference} -body {
    set netlist [netlist]
    set wrong {}
    dict for {subckt expected} $reference {
        set devices [dict get $netlist $subckt devices]
        dict for {device want} [dict get $expected devices] {
            if {![dict exists $devices $device]} {
                lappend wrong "$subckt $device missing"
                continue
            }
            set have [dict get $devices $device]
            foreach part {nets model} {
                if {[dict get $have $part] ne [dict get $want $part]} {
                    lappend wrong "$subckt $device $part [dict get $have $part]"
                }
            }
        }
        foreach device [dict keys $devices] {
            if {![dict exists $expected devices $device]} {
                lappend wrong "$subckt $device not in the reference"
            }
        }
    }
    set wrong
} -result {}

test netlist-1.5 {every kit device carries the sizes of design/sizes.tcl} -body {
    set sizes [chimatch::sizes::load]
    set mos {L l W w nf nf}
    set resistor {L l}
    set generic {W w L l}
    set mim {W w L l m mult}
    set wrong {}
    dict for {subckt content} [netlist] {
        dict for {instance device} [dict get $content devices] {
            # instances repeated in parallel (XMCB1 to XMCB4) carry the sizes of MCB
            set name [regsub {^(M[A-Z]+)\d+$} [string range $instance 1 end] {\1}]
            set params [dict get $device params]
            switch -glob -- [dict get $device model] {
                sky130_fd_pr__?fet_* {set fields $mos; set unit m}
                sky130_fd_pr__res_generic_* {set fields $generic; set unit m}
                sky130_fd_pr__res_* {set fields $resistor; set unit m}
                sky130_fd_pr__cap_mim_* {set fields $mim; set unit {}}
                default {continue}
            }
            if {$unit ne {} && ![same_number [param $params $unit] 1]} {
                lappend wrong "$instance $unit=[param $params $unit]"
            }
            dict for {param field} $fields {
                set value [param $params $param]
                if {![dict exists $sizes $name.$field]} {
                    lappend wrong "$instance has no $name.$field in the sizes file"
                } elseif {![same_number $value [dict get $sizes $name.$field]]} {
                    lappend wrong "$instance $param=$value, sizes $name.$field [dict get $sizes $name.$field]"
                }
            }
        }
    }
    set wrong
} -result {}

test netlist-1.6 {kit devices are in the LVS form} -body {
    set forms {fet {L W nf m} res {L mult m} generic {W L m} cap {W L m}}
    set wrong {}
    dict for {subckt content} [netlist] {
        dict for {instance device} [dict get $content devices] {
            set model [dict get $device model]
            if {[string match sky130_fd_pr__res_generic_* $model]} {
                set kind generic
            } elseif {![regexp {^sky130_fd_pr__[a-z]?(fet|res|cap)_} $model -> kind]} {
                continue
            }
            set keys [dict keys [dict get $device params]]
            if {$keys ne [dict get $forms $kind]} {
                lappend wrong "$instance $keys"
            }
        }
    }
    set wrong
} -result {}

test netlist-1.7 {the project subcircuits are placed once each, without m} -body {
    set placed {}
    dict for {subckt content} [netlist] {
        dict for {instance device} [dict get $content devices] {
            if {[dict exists [netlist] [dict get $device model]]} {
                lappend placed $instance [dict get $device params]
            }
        }
    }
    lsort -stride 2 $placed
} -result {Xai {} Xbias {}}

test netlist-1.8 {every kit device is a sky130_fd_pr device} -body {
    set other {}
    dict for {subckt content} [netlist] {
        dict for {instance device} [dict get $content devices] {
            set model [dict get $device model]
            if {![string match sky130_fd_pr__* $model] && ![dict exists [netlist] $model]} {
                lappend other "$instance $model"
            }
        }
    }
    set other
} -result {}

# netlist script failures

test netlist-2.1 {a missing sizes file stops the netlist} -body {
    set tree [project_copy netlist-no-sizes]
    lassign [run sh [file join $tree xschem netlist.sh]] code output
    list $code [string match {*sizes file design/sizes.tcl not found*} $output] \
        [file exists [file join $tree build netlist chimatch_lna.spice]]
} -result {1 1 0}

test netlist-2.2 {a garbled sizes file stops the netlist} -body {
    set tree [project_copy netlist-garbled]
    file mkdir [file join $tree design]
    file copy [file join $cases sizes_garbled.tcl] [file join $tree design sizes.tcl]
    lassign [run sh [file join $tree xschem netlist.sh]] code output
    list $code [string match {*Tcl error: missing close-brace*} $output] \
        [string match {*design/sizes.tcl does not load*} $output]
} -result {1 1 1}

test netlist-2.3 {sizes that lack a schematic device leave no netlist} -body {
    set tree [project_copy netlist-no-m2]
    file mkdir [file join $tree design]
    set channel [open [file join $tree design sizes.tcl] w]
    puts $channel [read_file [chimatch::sizes::default_path]]
    puts $channel {array unset sizes M2.*}
    close $channel
    lassign [run sh [file join $tree xschem netlist.sh]] code output
    list $code [string match {*XM2: L is not a plain number*} $output] \
        [file exists [file join $tree build netlist chimatch_lna.spice]]
} -result {1 1 0}

test netlist-2.4 {a schematic net without a label leaves no netlist} -body {
    set tree [project_copy netlist-open-wire]
    file copy [file join $root design] $tree
    set schematic [file join $tree xschem chimatch_lna.sch]
    set kept {}
    set dropped 0
    foreach line [split [read_file $schematic] \n] {
        # the wire from the source of M2 to the input node
        if {[string match {N * -710 * -560 {lab=in}} $line]} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    set channel [open $schematic w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    lassign [run sh [file join $tree xschem netlist.sh]] code output
    list $dropped $code [string match {*XM2: net net1 has no label*} $output] \
        [file exists [file join $tree build netlist chimatch_lna.spice]]
} -result {1 1 1 0}

test netlist-2.5 {xschem missing from PATH stops the netlist} -body {
    set tree [project_copy netlist-no-xschem]
    file copy [file join $root design] $tree
    with_env [list PATH [path_without xschem]] {
        lassign [run sh [file join $tree xschem netlist.sh]] code output
    }
    list $code $output
} -result {1 {netlist: xschem not found on PATH}}

test netlist-2.6 {an unset PDK_ROOT stops the netlist} -body {
    set tree [project_copy netlist-no-pdk]
    file copy [file join $root design] $tree
    with_env {PDK_ROOT {}} {
        lassign [run sh [file join $tree xschem netlist.sh]] code output
    }
    list $code $output
} -result {1 {netlist: PDK_ROOT is not set}}

test netlist-2.7 {a second output folder is refused} -body {
    lassign [run sh xschem/netlist.sh [scratch netlist-one] [scratch netlist-two]] code output
    list $code [string match {netlist: usage:*} $output]
} -result {1 1}

# netlist checks on prepared netlists

test netlist-3.1 {a clean netlist passes the checks} -body {
    check netlist_clean.spice
} -result {0 {}}

test netlist-3.2 {a tcleval( left in the netlist fails} -body {
    lassign [check netlist_tcleval.spice] code output
    list $code [string match {*tcleval( left unevaluated*} $output]
} -result {1 1}

test netlist-3.3 {an unresolved @ attribute fails} -body {
    lassign [check netlist_unresolved.spice] code output
    list $code [string match {*unresolved @ attribute*} $output]
} -result {1 1}

test netlist-3.4 {a failed tcleval( that xschem wrote as ? fails} -body {
    lassign [check netlist_question.spice] code output
    list $code [string match {*XM2: L is not a plain number (?)*} $output]
} -result {1 1}

test netlist-3.5 {a transistor without nf fails} -body {
    lassign [check netlist_missing_nf.spice] code output
    list $code [string match {*XM1: nf= missing*} $output]
} -result {1 1}

test netlist-3.6 {a parameter expression fails} -body {
    lassign [check netlist_expression.spice] code output
    list $code [string match {*XR1: m is not a plain number*} $output]
} -result {1 1}

test netlist-3.7 {a net that reaches one pin only fails} -body {
    lassign [check netlist_dangling.spice] code output
    list $code [string match {*net d9 reaches one pin only*} $output]
} -result {1 1}

test netlist-3.8 {a net without a label fails} -body {
    lassign [check netlist_unnamed.spice] code output
    list $code [string match {*net net1 has no label*} $output]
} -result {1 1}

test netlist-3.9 {a netlist without the chimatch_lna subcircuit fails} -body {
    lassign [check netlist_no_top.spice] code output
    list $code [string match {*has no '.subckt chimatch_lna in out vdd vss'*} $output]
} -result {1 1}

test netlist-3.10 {an empty netlist fails} -body {
    set empty [file join [scratch netlist-empty] chimatch_lna.spice]
    close [open $empty w]
    lassign [run sh xschem/netlist.sh --check $empty] code output
    list $code [string match {*is empty*} $output]
} -result {1 1}

test netlist-3.11 {a missing netlist fails} -body {
    lassign [check no_such_netlist.spice] code output
    list $code [string match {*no_such_netlist.spice was not written*} $output]
} -result {1 1}

cleanupTests
