namespace eval ::chimatch::sim {
    variable init
}

# a TOML file as a Tcl dict, read by Python's TOML reader
proc ::chimatch::sim::toml {path} {
    if {![file readable $path]} {
        ::chimatch::fail "$path is missing"
    }
    set python [::chimatch::require_tool python3]
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec $python -c $script $path 2>@1} text]} {
        ::chimatch::fail "cannot read $path as TOML: [lindex [split $text \n] end]"
    }
    package require json
    return [::json::json2dict $text]
}

# corners from the locked limits file
proc ::chimatch::sim::corners {{path ""}} {
    if {$path eq ""} {set path [file join $::chimatch::root signoff lna.limits.toml]}
    if {![file readable $path]} {
        ::chimatch::fail "limits file $path is missing"
    }
    set data [toml $path]
    if {![dict exists $data corner] || [llength [dict get $data corner]] == 0} {
        ::chimatch::fail "no corner in $path"
    }
    set corners [dict create]
    foreach corner [dict get $data corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                ::chimatch::fail "a corner in $path has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                ::chimatch::fail "corner [dict get $corner name] in $path has a $key that is not a number"
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

proc ::chimatch::sim::corner {name {path ""}} {
    set corners [corners $path]
    if {![dict exists $corners $name]} {
        ::chimatch::fail "unknown corner $name (known: [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# .spiceinit lines of the sign-off configuration, which every run of the project shares;
# without enable_noisy_r the body of res_xhigh_po is noiseless in .noise, and without
# ngbehavior=hsa a multi-finger instance takes the model bin of its total width
proc ::chimatch::sim::init_lines {{path ""}} {
    variable init
    if {$path eq ""} {set path [file join $::chimatch::root signoff lna.toml]}
    if {[info exists init($path)]} {
        return $init($path)
    }
    set data [toml $path]
    if {![dict exists $data spice init]} {
        ::chimatch::fail "$path has no \[spice\] init lines"
    }
    set lines [dict get $data spice init]
    foreach needed {"set enable_noisy_r" "set ngbehavior=hsa"} {
        if {$needed ni $lines} {
            ::chimatch::fail "the \[spice\] init lines of $path do not hold '$needed'"
        }
    }
    set init($path) $lines
    return $lines
}

proc ::chimatch::sim::spiceinit {folder {lines ""}} {
    if {$lines eq ""} {set lines [init_lines]}
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

# deck text: models and corner first, then the netlist and the bench body
proc ::chimatch::sim::deck {benchfile netlist corner} {
    foreach path [list $benchfile $netlist] {
        if {![file readable $path]} {
            ::chimatch::fail "$path is missing"
        }
    }
    set handle [open $benchfile]
    set body [split [read $handle] \n]
    close $handle
    set title [lindex $body 0]
    if {[string index $title 0] ne "*"} {
        ::chimatch::fail "$benchfile has no title line"
    }
    set vdd [dict get $corner vdd]
    set kit [::chimatch::require_kit $::chimatch::kit]
    set text [list $title \
        ".lib $kit/libs.tech/combined/sky130.lib.spice [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=$vdd" \
        ".include [file normalize $netlist]"]
    set flat [flat $netlist]
    set folder [file dirname [file normalize $benchfile]]
    foreach line [lrange $body 1 end] {
        set line [string map [list "{vdd}" $vdd] $line]
        # an include beside the bench, such as the package, is read from there
        if {[regexp -nocase {^\s*(\.inc\w*)\s+['"]?([^'"\s]+)['"]?\s*$} $line -> keyword name]
                && [file pathtype $name] eq "relative"} {
            if {![file readable [file join $folder $name]]} {
                ::chimatch::fail "$benchfile includes $name, which is not beside it"
            }
            set line "$keyword [file join $folder $name]"
        }
        # an extracted block is flat and names an inner net xbias_ns, as signoff
        # maps xdut.xbias.ns, so the same bench runs on both views; a device
        # path such as @m.xdut.x12.m... is left alone
        if {$flat} {
            while {[regsub {(^|[^.\w@])(xdut\.[A-Za-z0-9_]+)\.} $line {\1\2_} line]} {}
        }
        lappend text $line
    }
    return [join $text \n]
}

# a netlist that defines a single subcircuit, such as Magic's extraction
proc ::chimatch::sim::flat {netlist} {
    set handle [open $netlist]
    set count [regexp -all -nocase -line {^\s*\.subckt\s} [read $handle]]
    close $handle
    return [expr {$count == 1}]
}

# one batch run in its own folder; figures are the "name = number" lines
proc ::chimatch::sim::run {benchfile netlist cornername folder {lines ""}} {
    return [finish [start $benchfile $netlist $cornername $folder $lines]]
}

# a batch run started in the background, so that several can run at once; lines
# other than the project's own serve only a case that shows what a line does
proc ::chimatch::sim::start {benchfile netlist cornername folder {lines ""}} {
    ::chimatch::require_tool ngspice
    set shell [::chimatch::require_tool sh]
    set corner [corner $cornername]
    set text [deck $benchfile $netlist $corner]
    file mkdir $folder
    spiceinit $folder $lines
    set deckfile [file join $folder [file rootname [file tail $benchfile]].sp]
    set handle [open $deckfile w]
    puts $handle $text
    close $handle
    set logfile [file join $folder ngspice.out]
    foreach name {status status.part pid} {
        file delete [file join $folder $name]
    }
    # ngspice runs in the run folder, where it leaves files such as bsim4v5.out;
    # the shell keeps its exit code, and status appears whole through a rename
    set script {
        cd "$1" || exit 1
        ngspice -b "$2" > ngspice.out 2>&1 &
        echo $! > pid
        wait $!
        echo $? > status.part
        mv status.part status
    }
    exec $shell -c $script sh [file normalize $folder] [file tail $deckfile] 2> [file join $folder shell.log] &
    return [dict create deck $deckfile log $logfile folder $folder started [clock milliseconds]]
}

# the figures of a started run; the limit counts polls and only stops a hung run
proc ::chimatch::sim::finish {run {limit 180000} {interval 20}} {
    set deckfile [dict get $run deck]
    set logfile [dict get $run log]
    set statusfile [file join [dict get $run folder] status]
    for {set polls 0} {![file exists $statusfile]} {incr polls} {
        if {$polls >= $limit} {
            stop $run
            ::chimatch::fail "ngspice did not finish $deckfile within $limit polls of $interval ms"
        }
        after $interval
    }
    set seconds [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]
    set status [string trim [::chimatch::read_text $statusfile]]
    if {![string is integer -strict $status] || $status != 0 || ![file readable $logfile]} {
        ::chimatch::fail "ngspice failed on $deckfile, see $logfile"
    }
    set log [::chimatch::read_text $logfile]
    foreach pattern {{(?n)^Error.*$} {(?n)^.*[Ff]atal.*$} {(?n)^.*could not find a valid modelname.*$}} {
        if {[regexp $pattern $log found]} {
            ::chimatch::fail "ngspice reported '$found' on $deckfile"
        }
    }
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                ::chimatch::fail "cannot read figure line '$line' in $logfile"
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        ::chimatch::fail "$deckfile printed no figure"
    }
    return [dict create figures $figures seconds $seconds log $logfile]
}

# ends a started run's ngspice and waits for its shell to write the status
proc ::chimatch::sim::stop {run} {
    set pidfile [file join [dict get $run folder] pid]
    for {set count 0} {![file exists $pidfile] && $count < 100} {incr count} {
        after 20
    }
    if {[file exists $pidfile]} {
        set pid [string trim [::chimatch::read_text $pidfile]]
        if {[string is integer -strict $pid]} {
            catch {exec kill $pid}
        }
    }
    set statusfile [file join [dict get $run folder] status]
    for {set count 0} {![file exists $statusfile] && $count < 100} {incr count} {
        after 20
    }
}

# kit devices in a netlist, counted line by line as the simulator sees them
proc ::chimatch::sim::devices {netlist} {
    set handle [open $netlist]
    set count 0
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\s*x\S*\s.*\msky130_fd_pr__} $line]} {incr count}
    }
    close $handle
    return $count
}
