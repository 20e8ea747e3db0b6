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

# files run side by side; those that write the tool's shared build folders
# (build/check, build/predict, build/bias, build/sim) run one after the other
set shared {bias.test check.test cli.test crosscheck.test environment.test}
set lanes {}
set together {}
foreach file $files {
    if {[file tail $file] in $shared} {
        lappend together $file
    } else {
        lappend lanes [list $file]
    }
}
if {[llength $together]} {
    set lanes [linsert $lanes 0 $together]
}
set jobs 4
if {![catch {exec nproc} cores] && [string is integer -strict $cores] && $cores < $jobs} {
    set jobs [expr {max(1, $cores)}]
}

proc start_lane {index} {
    global lanes running outputs hung_limit
    set lane [lindex $lanes $index]
    if {[llength $lane] == 0} {
        incr running -1
        return
    }
    set file [lindex $lane 0]
    lset lanes $index [lrange $lane 1 end]
    set channel [open |[list timeout $hung_limit [info nameofexecutable] $file -verbose {body pass error} 2>@1] r]
    fconfigure $channel -blocking 0
    set outputs($file) {}
    fileevent $channel readable [list read_lane $index $file $channel]
}

proc read_lane {index file channel} {
    global outputs statuses
    append outputs($file) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set statuses($file) [list $status $options]
    start_lane $index
}

set running 0
set next 0
proc fill {} {
    global running next jobs lanes
    while {$running < $jobs && $next < [llength $lanes]} {
        incr running
        start_lane $next
        incr next
    }
}
fill
while {$running > 0} {
    vwait running
    fill
}

foreach file $files {
    set name [file tail $file]
    puts "== $name"
    lassign $statuses($file) status options
    set output $outputs($file)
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
