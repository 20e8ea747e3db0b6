package ifneeded chimatch 0.1 [list source [file join $dir chimatch.tcl]]
