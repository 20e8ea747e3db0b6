namespace eval ::chimatch {}

# searches PATH itself, because auto_execok caches what it has found
proc ::chimatch::find_tool {name} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            if {$folder eq {}} {
                continue
            }
            set candidate [file join $folder $name]
            if {[file isfile $candidate] && [file executable $candidate]} {
                return $candidate
            }
        }
    }
    return {}
}

proc ::chimatch::require_tool {name} {
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9._+-]*$} $name]} {
        fail "'$name' is not a tool name"
    }
    set path [find_tool $name]
    if {$path eq {}} {
        fail "$name not found on PATH"
    }
    return $path
}

proc ::chimatch::require_kit {name} {
    variable kit
    if {$name ne $kit} {
        fail "kit '$name' is not supported, chimatch works with $kit only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set, it must name the folder that holds $kit"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    foreach part {libs.tech/combined/sky130.lib.spice libs.tech/xschem/xschemrc} {
        if {![file isfile [file join $folder $part]]} {
            fail "$kit not found under PDK_ROOT ($::env(PDK_ROOT)): $kit/$part is missing"
        }
    }
    return $folder
}
