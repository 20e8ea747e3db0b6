namespace eval ::chimatch::sizes {
    # fields of each device kind, picked by the first letter of the device name
    variable fields {
        M {model wf nf l w}
        R {model l}
        C {w l mult}
    }
    # res_generic_* resistors take a drawn width, the others have it in the model name
    variable optional {
        M {}
        R {w}
        C {}
    }
    variable models {
        M {^[np]fet_[0-9a-z_]+$}
        R {^res_[0-9a-z_]+$}
    }
    variable whole {nf mult}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # a sizes file is a handful of array sets and foreach loops
    variable budget 200000

    # the command budget counts no command that a loop body compiles inline, so
    # loops that can run without end are refused and foreach counts its turns
    variable refused {while for lmap time timerate after vwait dict interp}
}

proc ::chimatch::sizes::default_path {} {
    return [file join $::chimatch::root design sizes.tcl]
}

# one array that the sizes file sets, such as sizes or targets
proc ::chimatch::sizes::read_array {path name} {
    variable budget
    variable refused
    if {![file isfile $path]} {
        ::chimatch::fail "sizes file $path not found"
    }
    if {[catch {
        set channel [open $path r]
        set script [read $channel]
        close $channel
    } message]} {
        ::chimatch::fail "cannot read sizes file $path: $message"
    }

    # run the file in a safe interpreter so that it can neither reach the
    # file system nor loop for ever
    set child [interp create -safe]
    interp limit $child command -value $budget
    foreach command $refused {
        interp alias $child $command {} ::chimatch::sizes::refuse $command
    }
    interp hide $child foreach
    interp alias $child foreach {} ::chimatch::sizes::counted_foreach $child
    variable turns 0
    set status [catch {
        $child eval $script
        if {![$child eval [list array exists $name]]} {
            error "the file does not set the array $name"
        }
        $child eval [list array get $name]
    } result options]
    interp delete $child
    if {$status != 0} {
        if {[string match {TCL LIMIT*} [dict get $options -errorcode]]} {
            ::chimatch::fail "$path: stopped after $budget commands or loop turns"
        }
        if {[lindex [dict get $options -errorcode] 0] eq "CHIMATCH_REFUSED"} {
            ::chimatch::fail "$path: $result"
        }
        ::chimatch::fail "$path: Tcl error: $result"
    }
    return $result
}

# foreach of the sizes file, which counts every turn against the budget before it runs
proc ::chimatch::sizes::counted_foreach {child args} {
    variable budget
    variable turns
    if {[llength $args] < 3 || [llength $args] % 2 == 0} {
        return -code error {wrong # args: should be "foreach varList list ?varList list ...? command"}
    }
    set most 0
    foreach {names values} [lrange $args 0 end-1] {
        if {[llength $names] == 0} {
            return -code error "foreach varlist is empty"
        }
        set count [expr {([llength $values] + [llength $names] - 1) / [llength $names]}]
        if {$count > $most} {set most $count}
    }
    incr turns $most
    if {$turns > $budget} {
        return -code error -errorcode {TCL LIMIT COMMANDS} "loops of the sizes file ran past $budget turns"
    }
    return [interp invokehidden $child foreach {*}$args]
}

proc ::chimatch::sizes::refuse {command args} {
    return -code error -errorcode CHIMATCH_REFUSED \
        "a sizes file holds data, and '$command' is refused because it can run without end"
}

proc ::chimatch::sizes::load {{path {}}} {
    if {$path eq {}} {
        set path [default_path]
    }
    set result [read_array $path sizes]
    set sizes [dict create]
    foreach {key value} [lsort -stride 2 -dictionary $result] {
        dict set sizes $key $value
    }
    check $path $sizes
    return $sizes
}

proc ::chimatch::sizes::devices {sizes} {
    set names {}
    foreach key [dict keys $sizes] {
        lappend names [lindex [split $key .] 0]
    }
    return [lsort -dictionary -unique $names]
}

proc ::chimatch::sizes::check {path sizes} {
    variable fields
    variable optional
    variable models
    variable whole
    variable number

    if {[dict size $sizes] == 0} {
        ::chimatch::fail "$path: the array sizes is empty"
    }

    # key names
    set present [dict create]
    foreach key [dict keys $sizes] {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)\.([a-z]+)$} $key -> device field]} {
            ::chimatch::fail "$path: key '$key' is not of the form DEVICE.field"
        }
        dict lappend present $device $field
    }

    dict for {device found} $present {
        set letter [string toupper [string index $device 0]]
        if {![dict exists $fields $letter]} {
            ::chimatch::fail "$path: device $device is not a transistor (M), resistor (R) or MIM capacitor (C)"
        }
        set required [dict get $fields $letter]
        set allowed [concat $required [dict get $optional $letter]]
        if {$letter eq "R" && "model" in $found
                && [string match res_generic_* [dict get $sizes $device.model]]} {
            lappend required w
        }

        foreach field $required {
            if {$field ni $found} {
                ::chimatch::fail "$path: key $device.$field is missing"
            }
        }
        foreach field $found {
            if {$field ni $allowed} {
                ::chimatch::fail "$path: key $device.$field is not used for this kind of device (fields: [join $allowed {, }])"
            }
        }

        # values
        foreach field $found {
            set value [dict get $sizes $device.$field]
            if {$field eq "model"} {
                if {![regexp [dict get $models $letter] $value]} {
                    ::chimatch::fail "$path: $device.model '$value' is not a kit model for this kind of device"
                }
                continue
            }
            if {![regexp $number $value]} {
                ::chimatch::fail "$path: $device.$field '$value' is not a number"
            }
            if {!($value > 0)} {
                ::chimatch::fail "$path: $device.$field must be positive, not $value"
            }
            if {$field in $whole && ![string is entier -strict $value]} {
                ::chimatch::fail "$path: $device.$field must be a whole number, not $value"
            }
        }

        if {$letter eq "M"} {
            set width [dict get $sizes $device.w]
            set product [expr {[dict get $sizes $device.wf] * [dict get $sizes $device.nf]}]
            if {abs($width - $product) > 1e-9 * $product} {
                ::chimatch::fail "$path: $device.w is $width but wf * nf is $product"
            }
        }
    }
}
