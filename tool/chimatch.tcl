package require Tcl 8.6

namespace eval ::chimatch {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit sky130A
    variable tools {ngspice magic xschem netgen}
}

# errors meant for the user carry the CHIMATCH error code
proc ::chimatch::fail {message} {
    throw CHIMATCH $message
}

# name value pairs of an equation, each checked against its bound: any, nonnegative,
# positive, or list (of numbers of at least 0); a procedure that checks its
# arguments in parts passes strict 0
proc ::chimatch::arguments {procedure pairs bounds {strict 1}} {
    if {[llength $pairs] % 2 != 0} {
        ::chimatch::fail "$procedure: arguments must come as name value pairs"
    }
    if {$strict} {
        foreach name [dict keys $pairs] {
            if {![dict exists $bounds $name]} {
                ::chimatch::fail "$procedure: unknown argument $name (known: [dict keys $bounds])"
            }
        }
    }
    set values [dict create]
    foreach {name bound} $bounds {
        if {![dict exists $pairs $name]} {
            ::chimatch::fail "$procedure: $name is missing"
        }
        set given [dict get $pairs $name]
        if {$bound eq "list"} {
            if {[llength $given] == 0} {
                ::chimatch::fail "$procedure: $name is empty"
            }
            foreach value $given {
                if {![string is double -strict $value] || [catch {expr {abs(double($value))}} magnitude]
                        || $magnitude == Inf || $value < 0} {
                    ::chimatch::fail "$procedure: $name holds '$value', not a number of at least 0"
                }
            }
            dict set values $name $given
            continue
        }
        if {![string is double -strict $given]} {
            ::chimatch::fail "$procedure: $name is not a number ($given)"
        }
        if {[catch {expr {double($given)}} value] || abs($value) == Inf} {
            ::chimatch::fail "$procedure: $name is not a finite number ($given)"
        }
        if {$bound eq "nonnegative" && $value < 0} {
            ::chimatch::fail "$procedure: $name must not be negative ($given)"
        }
        if {$bound eq "positive" && $value <= 0} {
            ::chimatch::fail "$procedure: $name must be positive ($given)"
        }
        dict set values $name $value
    }
    return $values
}

proc ::chimatch::read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

source [file join [file dirname [info script]] sizes.tcl]
source [file join [file dirname [info script]] environment.tcl]
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] op.tcl]
source [file join [file dirname [info script]] tables.tcl]
source [file join [file dirname [info script]] lookup.tcl]
source [file join [file dirname [info script]] match.tcl]
source [file join [file dirname [info script]] paths.tcl]
source [file join [file dirname [info script]] noisefactor.tcl]
source [file join [file dirname [info script]] inductor.tcl]
source [file join [file dirname [info script]] dcpoint.tcl]
source [file join [file dirname [info script]] split.tcl]
source [file join [file dirname [info script]] predict.tcl]
source [file join [file dirname [info script]] bias.tcl]
source [file join [file dirname [info script]] response.tcl]
source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] crosscheck.tcl]
source [file join [file dirname [info script]] cli.tcl]

package provide chimatch 0.1
