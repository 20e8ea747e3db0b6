source [file join [file dirname [file normalize [info script]]] common.tcl]

# a copy of the runner with chosen test files and a chosen pending list
proc runner {name files rows} {
    set tree [scratch runner_$name]
    file mkdir [file join $tree tests] [file join $tree signoff]
    file copy [file join $::root tests all.tcl] [file join $tree tests]
    foreach file $files {
        file copy [file join $::cases runner $file] [file join $tree tests]
    }
    set handle [open [file join $tree signoff pending] w]
    puts $handle [join $rows \n]
    close $handle
    lassign [run [info nameofexecutable] [file join $tree tests all.tcl]] code output
    list $code [lindex [split [string trim $output] \n] end] $output
}

test runner-1 {a failing case listed as a miss is not counted} -body {
    lassign [runner listed {good.test bad.test} {{miss:test:bad-1 kept with its figure}}] code last output
    list $code $last [string match {*listed misses, not counted: bad-1*} $output]
} -result {0 {1 passed, 0 failed} 1}

test runner-2 {a failing case that is not listed fails the run} -body {
    lrange [runner unlisted {good.test bad.test} {{miss:test:other-1 another case}}] 0 1
} -result {1 {1 passed, 2 failed}}

test runner-3 {a listed miss that passes is a stale row and fails the run} -body {
    lassign [runner stale {good.test} {{miss:test:good-1 once failing}}] code last output
    list $code $last [string match {*miss:test:good-1 passes now*} $output]
} -result {1 {0 passed, 1 failed} 1}

test runner-4 {a test file that stops before its summary fails the run} -body {
    lassign [runner crash {good.test crash.test} {}] code last output
    list $code $last [string match {*crash.test: no tcltest summary*} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-5 {a skipped case fails the run} -body {
    lassign [runner skip {good.test skip.test} {}] code last output
    list $code $last [string match {*skip.test: 1 skipped, counted as failed*} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-6 {a design row under miss: that names no test is left alone} -body {
    lrange [runner design {good.test} {{miss:ai_noise a design case, not a test}}] 0 1
} -result {0 {1 passed, 0 failed}}

cleanupTests
