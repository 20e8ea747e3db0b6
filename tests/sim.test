source [file join [file dirname [file normalize [info script]]] common.tcl]

# corners of the limits file
test sim-corners-1 {the locked limits file gives the seven corners} -body {
    lsort [dict keys [chimatch::sim::corners signoff/lna.limits.toml]]
} -result {ff_m20 fs_80 fs_m20 sf_80 sf_m20 ss_80 tt_27}

test sim-corners-2 {a corner carries process, supply and temperature} -body {
    set corner [chimatch::sim::corner ss_80 signoff/lna.limits.toml]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
} -result {ss 1.8 80}

test sim-corners-3 {a missing limits file fails} -body {
    chimatch::sim::corners [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {*limits file*is missing}

test sim-corners-4 {a limits file that is not TOML fails} -body {
    chimatch::sim::corners [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {*cannot read*limits_garbled.toml as TOML*}

test sim-corners-5 {a corner without a temperature fails} -body {
    chimatch::sim::corners [file join $cases limits_no_temp.toml]
} -returnCodes error -match glob -result {*has no temp}

test sim-corners-5b {a corner whose temperature is not a number fails} -body {
    chimatch::sim::corners [file join $cases limits_text_temp.toml]
} -returnCodes error -match glob -result {*temp that is not a number}

test sim-corners-6 {an unknown corner name fails} -body {
    chimatch::sim::corner tt_125 signoff/lna.limits.toml
} -returnCodes error -match glob -result {*unknown corner tt_125*}

# .spiceinit lines
test sim-init-1 {the sign-off configuration sets enable_noisy_r and ngbehavior=hsa} -body {
    chimatch::sim::init_lines
} -result {{set enable_noisy_r} {set ngbehavior=hsa} {set num_threads=1}}

test sim-init-2 {a configuration without spice init lines fails} -body {
    chimatch::sim::init_lines [file join $cases config_no_spice.toml]
} -returnCodes error -match glob -result {*config_no_spice.toml has no \[spice\] init lines}

test sim-init-3 {init lines that leave out enable_noisy_r fail} -body {
    chimatch::sim::init_lines [file join $cases config_quiet_spice.toml]
} -returnCodes error -match glob -result {*do not hold 'set enable_noisy_r'}

test sim-init-3b {init lines that leave out ngbehavior=hsa fail} -body {
    chimatch::sim::init_lines [file join $cases config_no_hsa.toml]
} -returnCodes error -match glob -result {*do not hold 'set ngbehavior=hsa'}

test sim-init-4 {a missing configuration fails} -body {
    chimatch::sim::init_lines [file join $cases no_such_config.toml]
} -returnCodes error -match glob -result {*no_such_config.toml is missing}

# deck assembly
test sim-deck-1 {the deck loads the corner's models and temperature before the bench} -body {
    set corner [chimatch::sim::corner fs_m20 signoff/lna.limits.toml]
    set text [chimatch::sim::deck benches/noise.sp [file join $cases tiny_netlist.spice] $corner]
    set lines [split $text \n]
    list [string match "*sky130.lib.spice fs" [lindex $lines 1]] [lindex $lines 2] [lindex $lines 3] \
        [expr {[string first "{vdd}" $text] < 0}]
} -result {1 {.temp -20} {.param vdd=1.8} 1}

test sim-deck-2 {a bench without a title line fails} -body {
    set corner [chimatch::sim::corner tt_27 signoff/lna.limits.toml]
    chimatch::sim::deck [file join $cases bench_no_title.sp] [file join $cases tiny_netlist.spice] $corner
} -returnCodes error -match glob -result {*has no title line}

test sim-deck-3 {on a flat netlist an inner net takes the extraction's name} -body {
    set corner [chimatch::sim::corner tt_27 signoff/lna.limits.toml]
    set text [chimatch::sim::deck [file join $cases bench_inner_net.sp] [file join $cases tiny_netlist.spice] $corner]
    lsearch -inline -glob [split $text \n] "let inner*"
} -result {let inner = v(xdut.xbias_ns) + v(xdut.g1)}

test sim-deck-3b {on a flat netlist a device path is left alone} -body {
    set corner [chimatch::sim::corner tt_27 signoff/lna.limits.toml]
    set text [chimatch::sim::deck [file join $cases bench_inner_net.sp] [file join $cases tiny_netlist.spice] $corner]
    lsearch -inline -glob [split $text \n] "let device*"
} -result {let device = @m.xdut.x12.msky130_fd_pr__nfet_01v8[id]}

test sim-deck-4 {on a hierarchical netlist an inner net keeps its path} -body {
    set corner [chimatch::sim::corner tt_27 signoff/lna.limits.toml]
    set text [chimatch::sim::deck [file join $cases bench_inner_net.sp] [file join $cases check_repeated.spice] $corner]
    lsearch -inline -glob [split $text \n] "let inner*"
} -result {let inner = v(xdut.xbias.ns) + v(xdut.g1)}

test sim-deck-5 {a netlist without a subcircuit, such as the kit noise bench's, keeps every path} -body {
    set corner [chimatch::sim::corner tt_27 signoff/lna.limits.toml]
    set text [chimatch::sim::deck [file join $cases bench_inner_net.sp] [file join $cases empty_netlist.spice] $corner]
    lsearch -inline -glob [split $text \n] "let inner*"
} -result {let inner = v(xdut.xbias.ns) + v(xdut.g1)}

test sim-deck-6 {an include beside the bench is read from there} -body {
    set corner [chimatch::sim::corner tt_27 signoff/lna.limits.toml]
    set text [chimatch::sim::deck [file join $cases include bench_include.sp] [file join $cases tiny_netlist.spice] $corner]
    lsearch -inline -glob [split $text \n] ".include*part.sp"
} -result ".include [file join $cases include part.sp]"

test sim-deck-7 {an include that is not beside the bench fails} -body {
    set corner [chimatch::sim::corner tt_27 signoff/lna.limits.toml]
    chimatch::sim::deck [file join $cases include bench_missing_include.sp] [file join $cases tiny_netlist.spice] $corner
} -returnCodes error -errorCode CHIMATCH -match glob -result {*includes absent.sp, which is not beside it}

# runs
test sim-run-1 {a tiny run gives its figure} -body {
    set folder [scratch simrun1]
    set result [chimatch::sim::run [file join $cases bench_divider.sp] [file join $cases tiny_netlist.spice] tt_27 $folder]
    format %.3f [dict get $result figures half_v]
} -result 0.900

test sim-run-1b {the run folder gets the project's .spiceinit} -body {
    set folder [file join [scratch simrun1b] run]
    chimatch::sim::run [file join $cases bench_divider.sp] [file join $cases tiny_netlist.spice] tt_27 $folder
    split [string trim [read_file [file join $folder .spiceinit]]] \n
} -result {{set enable_noisy_r} {set ngbehavior=hsa} {set num_threads=1}}

test sim-run-2 {a run that prints no figure fails} -body {
    set folder [scratch simrun2]
    chimatch::sim::run [file join $cases bench_silent.sp] [file join $cases tiny_netlist.spice] tt_27 $folder
} -returnCodes error -match glob -result {*printed no figure}

test sim-run-3 {an ngspice error fails the run} -body {
    set folder [scratch simrun3]
    chimatch::sim::run [file join $cases bench_broken.sp] [file join $cases tiny_netlist.spice] tt_27 $folder
} -returnCodes error -match glob -result {*ngspice*}

# device count
test sim-devices-1 {blank lines, a comment and a continuation do not end or change the count} -body {
    chimatch::sim::devices [file join $cases devices_blank_lines.spice]
} -result 4

cleanupTests
