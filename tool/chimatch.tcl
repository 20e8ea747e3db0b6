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
source [file join [file dirname [info script]] cli.tcl]

package provide chimatch 0.1
