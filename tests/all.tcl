set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# each file runs in its own tclsh under a time limit
set limit 300
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in tests/"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts "== $name"
    set status [catch {
        exec timeout $limit [info nameofexecutable] $file 2>@1
    } output options]
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output

    set pattern {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {![regexp $pattern $output -> total pass skip fail]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail

    # no test of this project may be skipped
    if {$skip > 0} {
        puts "$name: $skip skipped, counted as failed"
        incr failed $skip
    }
    if {$status != 0} {
        puts "$name: ended abnormally ([lindex [dict get $options -errorcode] end])"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
