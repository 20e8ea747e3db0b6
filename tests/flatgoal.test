source [file join [file dirname [file normalize [info script]]] common.tcl]

# the S21 flatness goal of signoff/lna.toml held on the extracted block at tt_27;
# the cx_short_flatness fault runs this file on its patched copy
set netlist [file join $root build extracted chimatch_lna.spice]

proc goal_bound {config figure} {
    set data [chimatch::sim::toml $config]
    if {![dict exists $data goal]} {
        error "$config has no \[\[goal\]\]"
    }
    foreach goal [dict get $data goal] {
        if {[dict exists $goal figure] && [dict get $goal figure] eq $figure} {
            if {![dict exists $goal max] || ![string is double -strict [dict get $goal max]]} {
                error "the goal on $figure in $config has no numeric max"
            }
            return [dict get $goal max]
        }
    }
    error "$config has no goal on $figure"
}

test flatgoal-bound-1 {the configuration bounds the flatness of the sp bench} -body {
    set bound [goal_bound [file join $root signoff lna.toml] spec.s21_flatness]
    expr {$bound > 0 && $bound < 6}
} -result 1

test flatgoal-bound-2 {a configuration without the goal fails} -body {
    goal_bound [file join $cases config_quiet_spice.toml] spec.s21_flatness
} -returnCodes error -match glob -result {*has no \[\[goal\]\]}

test flatgoal-1 {the extracted block's S21 flatness at tt_27 lies within the goal} -body {
    set bound [goal_bound [file join $root signoff lna.toml] spec.s21_flatness]
    set run [chimatch::sim::run [file join $root benches sp.sp] $netlist tt_27 [file join [scratch flatgoal] run]]
    set flatness [dict get $run figures s21_flatness_db]
    puts [format "S21 flatness at tt_27, extracted block: %.4f dB against the goal of %.4f dB" $flatness $bound]
    expr {$flatness <= $bound ? "held" : [format "%.4f dB over %.4f dB" $flatness $bound]}
} -result held

cleanupTests
