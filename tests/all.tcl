set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# each file runs in its own tclsh; the limit only stops a hung run, so it lies far
# above the slowest file on a loaded machine, and the ngspice runs are bounded by counts
set hung_limit 3600
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]

# a failing case that is kept stands in signoff/pending as miss:test:NAME
set listed {}
set pending [file join [file dirname $here] signoff pending]
if {[file readable $pending]} {
    set handle [open $pending]
    foreach line [split [read $handle] \n] {
        if {[regexp {^miss:test:(\S+)} $line -> test]} {
            lappend listed $test
        }
    }
    close $handle
}
set missed {}
set seen {}
if {[llength $files] == 0} {
    puts "no test files in tests/"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts "== $name"
    set status [catch {
        exec timeout $hung_limit [info nameofexecutable] $file -verbose {body pass error} 2>@1
    } output options]
    regsub {\n?child process exited abnormally$} $output {} output
    puts [join [lsearch -all -inline -not -regexp [split $output \n] {^\+\+\+\+ \S+ PASSED$}] \n]

    set pattern {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {![regexp $pattern $output -> total pass skip fail]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$test in $listed} {
            lappend missed $test
            incr failed -1
        }
    }
    foreach {-> test} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output] {
        lappend seen $test
    }

    # no test of this project may be skipped
    if {$skip > 0} {
        puts "$name: $skip skipped, counted as failed"
        incr failed $skip
    }
    if {$status != 0 && $fail == 0} {
        puts "$name: ended abnormally ([lindex [dict get $options -errorcode] end])"
        incr failed
    }
}

# a listed miss that passes, or names no test, is a stale row
foreach test $listed {
    if {$test in $missed} continue
    if {$test in $seen} {
        puts "miss:test:$test passes now: drop its row from signoff/pending"
        incr passed -1
    } else {
        puts "miss:test:$test names no test that ran"
    }
    incr failed
}
if {[llength $missed]} {
    puts "listed misses, not counted: [join $missed {, }]"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
