source [file join [file dirname [file normalize [info script]]] common.tcl]

# design sizes against the schematics

test sizes-1.1 {design/sizes.tcl loads} -body {
    set sizes [chimatch::sizes::load]
    expr {[llength [chimatch::sizes::devices $sizes]] > 0}
} -result 1

test sizes-1.2 {every kit device of the schematics has sizes} -body {
    set known [chimatch::sizes::devices [chimatch::sizes::load]]
    set missing {}
    foreach device [dict keys [schematic_devices]] {
        if {$device ni $known} {
            lappend missing $device
        }
    }
    set missing
} -result {}

test sizes-1.3 {the sizes file names no device that the schematics lack} -body {
    set placed [dict keys [schematic_devices]]
    set extra {}
    foreach device [chimatch::sizes::devices [chimatch::sizes::load]] {
        if {$device ni $placed} {
            lappend extra $device
        }
    }
    set extra
} -result {}

test sizes-1.4 {sizes models agree with the schematic symbols} -body {
    set sizes [chimatch::sizes::load]
    set wrong {}
    dict for {device placed} [schematic_devices] {
        if {![dict exists $sizes $device.model]} {
            continue
        }
        set model [dict get $sizes $device.model]
        set symbol [dict get $placed symbol]
        set attribute [dict get $placed attributes model]
        if {$model ne $symbol || $model ne $attribute} {
            lappend wrong "$device: sizes $model, symbol $symbol, model=$attribute"
        }
    }
    set wrong
} -result {}

test sizes-1.5 {schematic size attributes read the sizes of their own device} -body {
    set fields {W w L l nf nf MF mult}
    set wrong {}
    dict for {device placed} [schematic_devices] {
        dict for {attribute value} [dict get $placed attributes] {
            if {![dict exists $fields $attribute]} {
                continue
            }
            set expected "tcleval(\$::sizes($device.[dict get $fields $attribute]))"
            if {$value ne $expected} {
                lappend wrong "$device $attribute=$value"
            }
        }
    }
    set wrong
} -result {}

test sizes-1.6 {every kit device of the schematics has its size attributes} -body {
    set needed {nfet W,L,nf pfet W,L,nf res L generic W,L cap W,L,MF}
    set wrong {}
    dict for {device placed} [schematic_devices] {
        set symbol [dict get $placed symbol]
        set kind [lindex [split $symbol _] 0]
        if {[string match res_generic_* $symbol]} {
            set kind generic
        }
        foreach attribute [split [dict get $needed $kind] ,] {
            if {![dict exists [dict get $placed attributes] $attribute]} {
                lappend wrong "$device lacks $attribute"
            }
        }
    }
    set wrong
} -result {}

# loader limits

test sizes-2.1 {values just inside the limits load} -body {
    chimatch::sizes::devices [chimatch::sizes::load [file join $cases sizes_small.tcl]]
} -result {C1 M1 M2 R1 R2}

test sizes-2.2 {a missing sizes file fails} -body {
    chimatch::sizes::load [file join $cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {sizes file *no_such_sizes.tcl not found}

test sizes-2.3 {a sizes file with a Tcl error fails} -body {
    chimatch::sizes::load [file join $cases sizes_garbled.tcl]
} -returnCodes error -match glob -result {*sizes_garbled.tcl: Tcl error: missing close-brace}

test sizes-2.4 {a missing transistor key fails} -body {
    chimatch::sizes::load [file join $cases sizes_missing_key.tcl]
} -returnCodes error -match glob -result {*: key M1.wf is missing}

test sizes-2.5 {a missing capacitor key fails} -body {
    chimatch::sizes::load [file join $cases sizes_missing_mult.tcl]
} -returnCodes error -match glob -result {*: key C1.mult is missing}

test sizes-2.6 {a generic resistor without a width fails} -body {
    chimatch::sizes::load [file join $cases sizes_generic_no_width.tcl]
} -returnCodes error -match glob -result {*: key R1.w is missing}

test sizes-2.7 {a negative size fails} -body {
    chimatch::sizes::load [file join $cases sizes_negative.tcl]
} -returnCodes error -match glob -result {*: M1.l must be positive, not -0.15}

test sizes-2.8 {a zero size fails} -body {
    chimatch::sizes::load [file join $cases sizes_zero.tcl]
} -returnCodes error -match glob -result {*: R1.l must be positive, not 0}

test sizes-2.9 {a size that is not a plain number fails} -body {
    chimatch::sizes::load [file join $cases sizes_not_number.tcl]
} -returnCodes error -match glob -result {*: C1.w '2.0u' is not a number}

test sizes-2.10 {a fractional finger count fails} -body {
    chimatch::sizes::load [file join $cases sizes_fractional_nf.tcl]
} -returnCodes error -match glob -result {*: M1.nf must be a whole number, not 2.5}

test sizes-2.11 {a total width other than wf * nf fails} -body {
    chimatch::sizes::load [file join $cases sizes_width_mismatch.tcl]
} -returnCodes error -match glob -result {*: M1.w is 9.0 but wf \* nf is 8.0}

test sizes-2.12 {an unknown field fails} -body {
    chimatch::sizes::load [file join $cases sizes_unknown_field.tcl]
} -returnCodes error -match glob -result {*: key M1.width is not used for this kind of device*}

test sizes-2.13 {a model outside the kit names fails} -body {
    chimatch::sizes::load [file join $cases sizes_unknown_model.tcl]
} -returnCodes error -match glob -result {*: M1.model 'nmos' is not a kit model*}

test sizes-2.14 {a device that is not M, R or C fails} -body {
    chimatch::sizes::load [file join $cases sizes_unknown_device.tcl]
} -returnCodes error -match glob -result {*: device Q1 is not a transistor (M), resistor (R) or MIM capacitor (C)}

test sizes-2.15 {a key without a field fails} -body {
    chimatch::sizes::load [file join $cases sizes_malformed_key.tcl]
} -returnCodes error -match glob -result {*: key 'M1' is not of the form DEVICE.field}

test sizes-2.16 {a file that sets no array fails} -body {
    chimatch::sizes::load [file join $cases sizes_no_array.tcl]
} -returnCodes error -match glob -result {*: Tcl error: the file does not set the array sizes}

test sizes-2.17 {an empty array fails} -body {
    chimatch::sizes::load [file join $cases sizes_empty.tcl]
} -returnCodes error -match glob -result {*: the array sizes is empty}

test sizes-2.18 {a while loop is refused} -body {
    chimatch::sizes::load [file join $cases sizes_endless.tcl]
} -returnCodes error -match glob -result {*sizes_endless.tcl: a sizes file holds data, and 'while' is refused*}

test sizes-2.18b {a while loop with an empty body fails at once} -body {
    set start [clock milliseconds]
    set status [catch {chimatch::sizes::load [file join $cases sizes_empty_loop.tcl]} message]
    list $status [string match {*sizes_empty_loop.tcl: a sizes file holds data, and 'while' is refused*} $message] \
        [expr {[clock milliseconds] - $start < 5000}]
} -result {1 1 1}

test sizes-2.18c {a for loop is refused} -body {
    chimatch::sizes::load [file join $cases sizes_for_loop.tcl]
} -returnCodes error -match glob -result {*sizes_for_loop.tcl: a sizes file holds data, and 'for' is refused*}

test sizes-2.18d {a pause is refused} -body {
    chimatch::sizes::load [file join $cases sizes_after.tcl]
} -returnCodes error -match glob -result {*sizes_after.tcl: a sizes file holds data, and 'after' is refused*}

test sizes-2.18e {a long finite loop is stopped by the command budget} -body {
    chimatch::sizes::load [file join $cases sizes_long_loop.tcl]
} -returnCodes error -match glob -result {*sizes_long_loop.tcl: stopped after * commands or loop turns}

test sizes-2.18f {foreach over a short list still runs} -body {
    set folder [scratch sizes_foreach]
    set path [file join $folder sizes.tcl]
    set handle [open $path w]
    puts $handle {array set sizes {R1.model res_high_po_5p73}
foreach device {R1} {set sizes($device.l) 10.0}}
    close $handle
    dict get [chimatch::sizes::load $path] R1.l
} -result 10.0

test sizes-2.19 {a file cannot run programs} -body {
    chimatch::sizes::load [file join $cases sizes_exec.tcl]
} -returnCodes error -match glob -result {*: Tcl error: invalid command name "exec"}

cleanupTests
