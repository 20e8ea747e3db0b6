source [file join [file dirname [file normalize [info script]]] common.tcl]

test cli-1.1 {sizes prints one line for every device} -body {
    lassign [run_chimatch sizes] code output
    set printed {}
    foreach line [split $output \n] {
        lappend printed [lindex $line 0]
    }
    expr {$code == 0 && $printed eq [chimatch::sizes::devices [chimatch::sizes::load]]}
} -result 1

test cli-1.2 {sizes prints the model and fields of a device} -body {
    lassign [run_chimatch sizes [file join $cases sizes_small.tcl]] code output
    list $code [lsearch -inline [split $output \n] {M2 *}]
} -result {0 {M2      pfet_01v8           wf=0.42 nf=3 l=0.15 w=1.26}}

test cli-1.3 {sizes of a garbled file fails} -body {
    run_chimatch sizes [file join $cases sizes_garbled.tcl]
} -match glob -result {1 {chimatch: *sizes_garbled.tcl: Tcl error: missing close-brace}}

test cli-1.4 {sizes of a missing file fails} -body {
    run_chimatch sizes [file join $cases no_such_sizes.tcl]
} -match glob -result {1 {chimatch: sizes file *no_such_sizes.tcl not found}}

test cli-2.1 {size says it is not built yet} -body {
    run_chimatch size
} -result {1 {chimatch: size is not built yet}}

test cli-2.2 {predict at an unknown corner is a failed run} -body {
    run_chimatch predict --corner tt_125
} -match glob -result {1 {chimatch: unknown corner tt_125*}}

test cli-2.3 {predict with an unknown option is a bad call} -body {
    lindex [run_chimatch predict --corners tt_27] 0
} -result 2

test cli-2.4 {predict prints the short table and writes the prediction} -body {
    lassign [run_chimatch predict --corner tt_27] code output
    list $code [regexp {(?n)^supply current [0-9.]+ mA$} $output] \
        [file exists [file join $root build predict tt_27.tsv]]
} -result {0 1 1}

test cli-2.10 {bias with an unknown option is a bad call} -body {
    lassign [run_chimatch bias --netlists build/extracted/chimatch_lna.spice] code output
    list $code [string match {chimatch: unknown option --netlists*usage: chimatch command*} $output]
} -result {2 1}

test cli-2.5 {op with an unknown option is a bad call} -body {
    lassign [run_chimatch op --corners tt_27] code output
    list $code [string match {chimatch: unknown option --corners*usage: chimatch command*} $output]
} -result {2 1}

test cli-2.8 {tables with an option but no value is a bad call} -body {
    lassign [run_chimatch tables --jobs] code output
    list $code [string match {chimatch: options come in pairs*usage: chimatch command*} $output]
} -result {2 1}

test cli-2.9 {tables of a kit that is not on this machine is a failed run} -body {
    run_chimatch tables --kit nokit
} -result {1 {chimatch: kit 'nokit' is not supported, chimatch works with sky130A only}}

test cli-2.6 {sim of a missing bench fails} -body {
    run_chimatch sim [file join $cases no_such_bench.sp] --netlist [file join $cases tiny_netlist.spice]
} -match glob -result {1 {chimatch: *no_such_bench.sp is missing}}

test cli-2.7 {sim prints the figures, the run time and the device count} -body {
    lassign [run_chimatch sim [file join $cases bench_divider.sp] --netlist [file join $cases tiny_netlist.spice]] code output
    list $code [regexp {half_v = 9.0+e-01} $output] [regexp {seconds = [0-9.]+} $output] [regexp {devices = 2} $output]
} -result {0 1 1 1}

# two runs of one bench at one corner, started together from two processes
proc started_sim {netlist} {
    set command [list [info nameofexecutable] [file join $::root bin chimatch] sim \
        [file join $::cases bench_out_level.sp] --netlist [file join $::cases $netlist]]
    return [open |[concat $command [list 2>@1]] r]
}

proc finished_sim {channel} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "chimatch sim failed: $output $message"
    }
    if {![regexp {(?n)^out_v = (\S+)$} $output -> level]} {
        error "chimatch sim printed no level: $output"
    }
    if {![regexp {(?n)^run folder: (.+)$} $output -> folder]} {
        set folder {}
    }
    return [list $level $folder]
}

test cli-2.8 {two runs of one bench and corner at once each get their own folder and figures} -body {
    set half [started_sim level_half.spice]
    set quarter [started_sim level_quarter.spice]
    lassign [finished_sim $half] half_level half_folder
    lassign [finished_sim $quarter] quarter_level quarter_folder
    list [expr {abs($half_level / 0.9 - 1) < 0.02}] [expr {abs($quarter_level / 0.45 - 1) < 0.02}] \
        [expr {$half_folder ne $quarter_folder}]
} -result {1 1 1}

test cli-2.9 {two runs of one bench, corner and netlist at once each get their own folder} -body {
    set first [started_sim level_half.spice]
    set second [started_sim level_half.spice]
    lassign [finished_sim $first] first_level first_folder
    lassign [finished_sim $second] second_level second_folder
    list [expr {abs($first_level / 0.9 - 1) < 0.02}] [expr {abs($second_level / 0.9 - 1) < 0.02}] \
        [expr {$first_folder ne $second_folder}]
} -result {1 1 1}

test cli-3.1 {no command prints the usage and fails} -body {
    lassign [run_chimatch] code output
    list $code [string match {usage: chimatch command*} $output]
} -result {2 1}

test cli-3.2 {an unknown command fails} -body {
    lassign [run_chimatch sizing] code output
    list $code [string match {chimatch: unknown command 'sizing'*} $output]
} -result {2 1}

test cli-3.3 {extra arguments fail} -body {
    lassign [run_chimatch sizes one two] code output
    list $code [string match {chimatch: wrong arguments for sizes*} $output]
} -result {2 1}

test cli-3.4 {doctor with a stray argument fails} -body {
    run_chimatch doctor -kit
} -result {1 {chimatch: usage: chimatch doctor ?-kit name?}}

test cli-3.5 {help prints the usage} -body {
    lassign [run_chimatch help] code output
    list $code [string match {usage: chimatch command*} $output]
} -result {0 1}

cleanupTests
