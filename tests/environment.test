source [file join [file dirname [file normalize [info script]]] common.tcl]

# tools on PATH

set number 0
foreach tool $chimatch::tools {
    incr number
    test tools-1.$number "$tool is found on PATH" -body {
        file executable [chimatch::require_tool $tool]
    } -result 1

    test tools-2.$number "$tool missing from PATH fails" -body {
        with_env [list PATH [path_without $tool]] {
            chimatch::require_tool $tool
        }
    } -returnCodes error -result "$tool not found on PATH"

    test tools-3.$number "doctor fails without $tool" -body {
        with_env [list PATH [path_without $tool]] {
            lassign [run_chimatch doctor] code output
        }
        list $code [string match "*missing  $tool not found on PATH*" $output] \
            [string match {*chimatch: doctor found 1 problem(s)} $output]
    } -result {1 1 1}
}

test tools-4.1 {an unset PATH finds no tool} -body {
    with_env {PATH {}} {
        chimatch::require_tool ngspice
    }
} -returnCodes error -result {ngspice not found on PATH}

test tools-4.2 {a file that is not executable is not a tool} -body {
    set folder [scratch tool-not-executable]
    set channel [open [file join $folder ngspice] w]
    puts $channel "#!/bin/sh"
    close $channel
    file attributes [file join $folder ngspice] -permissions 0644
    with_env [list PATH $folder] {
        chimatch::require_tool ngspice
    }
} -returnCodes error -result {ngspice not found on PATH}

test tools-4.3 {a folder named like the tool is not a tool} -body {
    set folder [scratch tool-folder]
    file mkdir [file join $folder magic]
    with_env [list PATH $folder] {
        chimatch::require_tool magic
    }
} -returnCodes error -result {magic not found on PATH}

test tools-4.4 {a path instead of a tool name is refused} -body {
    chimatch::require_tool ../bin/ngspice
} -returnCodes error -result {'../bin/ngspice' is not a tool name}

test tools-4.5 {an empty tool name is refused} -body {
    chimatch::require_tool {}
} -returnCodes error -result {'' is not a tool name}

test tools-4.6 {doctor passes with every tool, the kit and the sizes} -body {
    lassign [run_chimatch doctor] code output
    list $code [regexp -all -line {^ok } $output]
} -result [list 0 [expr {[llength $chimatch::tools] + 2}]]

# kit

test kit-1.1 {sky130A is accepted} -body {
    file tail [chimatch::require_kit sky130A]
} -result sky130A

test kit-1.2 {the kit nokit is refused} -body {
    chimatch::require_kit nokit
} -returnCodes error -result {kit 'nokit' is not supported, chimatch works with sky130A only}

test kit-1.3 {an empty kit name is refused} -body {
    chimatch::require_kit {}
} -returnCodes error -result {kit '' is not supported, chimatch works with sky130A only}

test kit-1.4 {an unset PDK_ROOT fails} -body {
    with_env {PDK_ROOT {}} {
        chimatch::require_kit sky130A
    }
} -returnCodes error -result {PDK_ROOT is not set, it must name the folder that holds sky130A}

test kit-1.5 {a PDK_ROOT without sky130A fails} -body {
    with_env [list PDK_ROOT [scratch kit-empty]] {
        chimatch::require_kit sky130A
    }
} -returnCodes error -match glob -result {sky130A not found under PDK_ROOT (*kit-empty): sky130A/libs.tech/combined/sky130.lib.spice is missing}

test kit-1.6 {a sky130A folder without the models fails} -body {
    set folder [scratch kit-no-models]
    file mkdir [file join $folder sky130A libs.tech xschem]
    close [open [file join $folder sky130A libs.tech xschem xschemrc] w]
    with_env [list PDK_ROOT $folder] {
        chimatch::require_kit sky130A
    }
} -returnCodes error -match glob -result {*sky130A/libs.tech/combined/sky130.lib.spice is missing}

test kit-1.7 {a sky130A folder without the xschem set-up fails} -body {
    set folder [scratch kit-no-xschem]
    file mkdir [file join $folder sky130A libs.tech combined]
    close [open [file join $folder sky130A libs.tech combined sky130.lib.spice] w]
    with_env [list PDK_ROOT $folder] {
        chimatch::require_kit sky130A
    }
} -returnCodes error -match glob -result {*sky130A/libs.tech/xschem/xschemrc is missing}

test kit-1.8 {doctor refuses the kit nokit} -body {
    lassign [run_chimatch doctor -kit nokit] code output
    list $code [string match "*refused  kit 'nokit' is not supported*" $output]
} -result {1 1}

test kit-1.9 {doctor takes the kit from PDK} -body {
    with_env {PDK nokit} {
        lassign [run_chimatch doctor] code output
    }
    list $code [string match "*refused  kit 'nokit' is not supported*" $output]
} -result {1 1}

cleanupTests
