source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch startup]
set bench [file join $root benches startup.sp]
set patch [file join $root tests faults startup_removed.patch]

# a flag of the bench, which must be printed and be 0 or 1
proc flag {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "the run printed no $name, see [dict get $run log]"
    }
    set value [dict get $figures $name]
    if {$value != 0 && $value != 1} {
        error "$name is $value, neither 0 nor 1, see [dict get $run log]"
    }
    return [expr {int($value)}]
}

# clean schematic and a copy with the start-up circuit removed
set setup_error {}
set runs [dict create]
if {[catch {
    set clean [file join $folder clean]
    lassign [run sh xschem/netlist.sh $clean] code output
    if {$code != 0} {
        error "netlist.sh failed on the clean schematic: $output"
    }

    set tree [project_copy startup-removed]
    foreach part {design layout} {
        file copy [file join $root $part] $tree
    }
    lassign [run patch -p1 --batch --forward -d $tree -i $patch] code output
    if {$code != 0} {
        error "the patch does not apply: $output"
    }
    set patched [file join $tree netlist]
    lassign [run sh [file join $tree xschem netlist.sh] $patched] code output
    if {$code != 0} {
        error "netlist.sh failed on the patched copy: $output"
    }

    # four ngspice runs at once, one thread each
    set jobs [list \
        clean_ff_m20 $bench $clean ff_m20 \
        clean_sf_m20 $bench $clean sf_m20 \
        removed_ff_m20 $bench $patched ff_m20 \
        no_flag [file join $cases startup_no_flag.sp] $clean ff_m20]
    set started {}
    foreach {name deck netlist corner} $jobs {
        lappend started $name [chimatch::sim::start $deck [file join $netlist chimatch_lna.spice] \
            $corner [file join $folder $name]]
    }
    foreach {name handle} $started {
        dict set runs $name [chimatch::sim::finish $handle]
    }
} message]} {
    set setup_error $message
}

proc ready {} {
    if {$::setup_error ne {}} {
        error "the start-up runs did not finish: $::setup_error"
    }
}

proc figures {name} {
    set run [dict get $::runs $name]
    return [join [lmap {key value} [dict get $run figures] {format "%s %.4g" $key $value}]]
}

foreach corner {ff_m20 sf_m20} {
    test startup-1.$corner "the clean schematic starts after every supply event at $corner" -body {
        ready
        set run [dict get $runs clean_$corner]
        expr {[flag $run started] == 1 ? "ok" : [figures clean_$corner]}
    } -result ok
}

test startup-2.1 {the patched copy has no start-up circuit} -body {
    ready
    set text [read_file [file join $patched chimatch_lna.spice]]
    list [regexp -line {^XMSU } $text] [regexp -line {^XMSG } $text] [regexp -line {^XMSD } $text]
} -result {0 0 0}

test startup-2.2 {without its start-up circuit the bias fails to settle after the 10 ms ramp at ff_m20} -body {
    ready
    set run [dict get $runs removed_ff_m20]
    expr {[flag $run started_slow] == 0 ? "ok" : [figures removed_ff_m20]}
} -result ok

test startup-2.3 {without its start-up circuit the bias is not signed off as started at ff_m20} -body {
    ready
    set run [dict get $runs removed_ff_m20]
    expr {[flag $run started] == 0 ? "ok" : [figures removed_ff_m20]}
} -result ok

test startup-2.4 {without its start-up circuit the bias stays in its zero-current state once released at ff_m20} -body {
    ready
    set run [dict get $runs removed_ff_m20]
    expr {[flag $run started_held] == 0 ? "ok" : [figures removed_ff_m20]}
} -result ok

test startup-3.1 {a run that prints no started flag fails the reader} -body {
    ready
    flag [dict get $runs no_flag] started
} -returnCodes error -match glob -result {the run printed no started, see *}

test startup-3.2 {a started flag that is neither 0 nor 1 fails the reader} -body {
    flag [dict create figures {started 0.5} log bench.log] started
} -returnCodes error -result {started is 0.5, neither 0 nor 1, see bench.log}

cleanupTests
