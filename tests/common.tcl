package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$::argv

# a test file exits with 1 when a case failed, so that it can serve alone as a check
rename cleanupTests {}
proc cleanupTests {} {
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    if {$failed > 0} {
        exit 1
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tool]
package require chimatch
cd $root

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# scratch folders sit under build/ because the tools write logs into them; each
# gets the project's .spiceinit, so that a test's own ngspice run counts resistor noise
set spiceinit [chimatch::sim::init_lines]
proc scratch {name} {
    set folder [file join $::root build test $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $::spiceinit \n]
    close $handle
    return $folder
}

# copy of the parts of the project that the netlist script needs
proc project_copy {name} {
    set tree [scratch $name]
    foreach folder {xschem bin tool} {
        file copy [file join $::root $folder] $tree
    }
    return $tree
}

# runs a command and returns its exit code and its output, stderr included
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

proc run_chimatch {args} {
    return [run [info nameofexecutable] [file join $::root bin chimatch] {*}$args]
}

# sets environment variables for the script, an empty value unsets one
proc with_env {changes script} {
    set saved {}
    foreach {name value} $changes {
        if {[info exists ::env($name)]} {
            dict set saved $name [list 1 $::env($name)]
        } else {
            dict set saved $name [list 0 {}]
        }
        if {$value eq {}} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $script
    } finally {
        dict for {name state} $saved {
            lassign $state existed value
            if {$existed} {
                set ::env($name) $value
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

# a PATH folder with the usual commands and the tools, less the ones named
proc path_without {args} {
    set folder [scratch path-without-[join $args -]]
    set commands {sh bash env awk grep sed mkdir rm cat cp ls tclsh python3
        ngspice magic xschem netgen}
    foreach command $commands {
        if {$command in $args} {
            continue
        }
        set path [chimatch::find_tool $command]
        # a pyenv shim needs the rest of PATH, so link the interpreter itself
        if {$command eq "python3" && $path ne {}} {
            set path [exec $path -c {import sys; print(sys.executable)}]
        }
        if {$path ne {}} {
            file link -symbolic [file join $folder $command] $path
        }
    }
    return $folder
}

# SPICE netlist as a dict: subckt -> ports, devices (name -> nets, model, params)
proc read_netlist {path} {
    set text [read_file $path]
    regsub -all {\n\+} $text { } text
    set netlist [dict create]
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set current [lindex $words 1]
                dict set netlist $current ports [lrange $words 2 end]
                dict set netlist $current devices {}
            }
            .ends {
                set current {}
            }
            x* {
                if {$current eq {}} {
                    error "$path: device outside a subcircuit: $line"
                }
                set params {}
                set positional {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        dict set params $key $value
                    } else {
                        lappend positional $word
                    }
                }
                dict set netlist $current devices [lindex $words 0] [dict create \
                    nets [lrange $positional 0 end-1] \
                    model [lindex $positional end] \
                    params $params]
            }
            default {
                error "$path: line not understood: $line"
            }
        }
    }
    return $netlist
}

# kit instances of the schematics: name -> file, symbol, attributes
proc schematic_devices {} {
    set devices [dict create]
    foreach file [lsort [glob -directory [file join $::root xschem] *.sch]] {
        set text [read_file $file]
        set pattern {(?w)^C \{sky130_fd_pr/([^\}]+)\.sym\} [-0-9. ]+\{([^\}]*)\}}
        foreach {-> symbol block} [regexp -all -inline $pattern $text] {
            set attributes [dict create]
            foreach {-> key value} [regexp -all -inline {([^\s=]+)=(\S+)} $block] {
                dict set attributes $key $value
            }
            set name [dict get $attributes name]
            # instances repeated in parallel (MCB1 to MCB4) share the sizes of MCB
            set base [regsub {^(M[A-Z]+)\d+$} $name {\1}]
            if {$base ne $name && [dict exists $devices $base]} {
                if {[dict remove [dict get $devices $base attributes] name] ne [dict remove $attributes name]} {
                    error "$name differs from the other instances of $base"
                }
                continue
            }
            set name $base
            if {[dict exists $devices $name]} {
                error "$name is placed twice in the schematics"
            }
            dict set devices $name [dict create file [file tail $file] \
                symbol $symbol attributes $attributes]
        }
    }
    return $devices
}

proc same_number {value expected} {
    if {![string is double -strict $value] || ![string is double -strict $expected]} {
        return 0
    }
    return [expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}]
}

# square-law rows, k/2 (vgs - vt)^2 per finger whatever vds and vsb, on a 5 mV
# grid so that the interpolation stays within 2e-4 of the law; the bias core
# needs them, because a linear law gives a beta multiplier no running state
proc square_rows {flavour length width k threshold} {
    set rows {}
    foreach vsb {0.0 0.4 0.8 1.2} {
        foreach vds {0.0 0.9 1.8} {
            for {set step 0} {$step <= 360} {incr step} {
                set vgs [format %.4g [expr {$step * 0.005}]]
                set over [expr {max(0.0, $vgs - $threshold)}]
                lappend rows [list $flavour $length $width $vsb $vds $vgs [expr {0.5 * $k * $over * $over}] \
                    [expr {$k * $over}] 0 0 1e-15 2e-15 3e-15 4e-15 5e-15 $threshold 1 1e9 0 0 1e-16 2e-16]
            }
        }
    }
    return $rows
}
