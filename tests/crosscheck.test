source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixtures [file join $cases crosscheck]
set corners [dict keys [chimatch::sim::corners]]

# an sp run log with the two S21 figures filled in
proc sp_log {sp ac {fixture run_log.txt}} {
    string map [list @sp@ $sp @ac@ $ac] [read_file [file join $::fixtures $fixture]]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a sign-off folder with a report and an sp run log for each corner, taken
# from logs where it names the corner (an empty text leaves the log out)
proc signoff_folder {name {logs {}} {report report.json}} {
    set folder [scratch crosscheck-$name]
    foreach corner $::corners {
        set text [sp_log 1.5497232325e+01 1.5497232325e+01]
        if {[dict exists $logs $corner]} {
            set text [dict get $logs $corner]
        }
        if {$text ne {}} {
            write_file [file join $folder spec sp $corner run.log] $text
        }
    }

    # written last, as signoff does, so that no log is newer than the report
    set path [file join $folder report.json]
    write_file $path [read_file [file join $::fixtures $report]]
    return $path
}

proc states {result} {
    lmap row [dict get $result s21 rows] {list [lindex $row 0] [lindex $row 4]}
}

# the bound of 0.1 dB
test crosscheck-bound-1 {every corner within 0.1 dB holds} -body {
    set report [signoff_folder within [dict create \
        ss_80 [sp_log 15.71 15.66] ff_m20 [sp_log 15.40 15.45] sf_m20 [sp_log 15.3544 15.3544]]]
    states [chimatch::crosscheck::run $report]
} -result {{tt_27 1} {ss_80 1} {ff_m20 1} {sf_m20 1} {sf_80 1} {fs_m20 1} {fs_80 1}}

test crosscheck-bound-2 {.sp above .ac by 0.1001 dB misses that corner, by 0.0999 dB holds} -body {
    set report [signoff_folder sp-above [dict create \
        ss_80 [sp_log 15.5001 15.4] fs_80 [sp_log 15.4999 15.4]]]
    states [chimatch::crosscheck::run $report]
} -result {{tt_27 1} {ss_80 0} {ff_m20 1} {sf_m20 1} {sf_80 1} {fs_m20 1} {fs_80 1}}

test crosscheck-bound-3 {.ac above .sp by 0.1001 dB misses that corner, by 0.0999 dB holds} -body {
    set report [signoff_folder ac-above [dict create \
        ff_m20 [sp_log 15.4 15.5001] sf_80 [sp_log 15.4 15.4999]]]
    states [chimatch::crosscheck::run $report]
} -result {{tt_27 1} {ss_80 1} {ff_m20 0} {sf_m20 1} {sf_80 1} {fs_m20 1} {fs_80 1}}

test crosscheck-bound-4 {a row carries both figures and their signed difference} -body {
    set report [signoff_folder row [dict create ff_m20 [sp_log 15.4 15.5001]]]
    set row [lindex [dict get [chimatch::crosscheck::run $report] s21 rows] 2]
    lassign $row corner sp ac difference held
    list $corner $sp $ac [format %.4f $difference] $held
} -result {ff_m20 15.4 15.5001 -0.1001 0}

# worst row
test crosscheck-worst-1 {the greatest difference either way is the worst, whatever the order of the rows} -body {
    set rows {{tt_27 15.50 15.47 0.03 1} {ss_80 15.40 15.47 -0.07 1} {ff_m20 15.45 15.40 0.05 1}}
    list [chimatch::crosscheck::worst $rows] [chimatch::crosscheck::worst [lreverse $rows]]
} -result {{ss_80 15.40 15.47 -0.07 1} {ss_80 15.40 15.47 -0.07 1}}

test crosscheck-worst-2 {unequal differences give the same worst with their signs swapped} -body {
    set plus [signoff_folder worst-plus [dict create tt_27 [sp_log 15.53 15.5] ss_80 [sp_log 15.5 15.57]]]
    set minus [signoff_folder worst-minus [dict create tt_27 [sp_log 15.5 15.53] ss_80 [sp_log 15.57 15.5]]]
    lmap report [list $plus $minus] {
        lassign [dict get [chimatch::crosscheck::run $report] s21 worst] corner sp ac difference
        format "%s %+.2f" $corner $difference
    }
} -result {{ss_80 -0.07} {ss_80 +0.07}}

test crosscheck-worst-3 {no rows fail} -body {
    chimatch::crosscheck::worst {}
} -returnCodes error -errorCode CHIMATCH -result {crosscheck: no row to judge}

# the report
test crosscheck-report-1 {a missing report fails} -body {
    set folder [scratch crosscheck-no-report]
    chimatch::crosscheck::run [file join $folder report.json]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: the sign-off report */report.json is missing}

test crosscheck-report-2 {a report cut short is not JSON and fails} -body {
    chimatch::crosscheck::run [signoff_folder cut {} report_garbled.json]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */report.json is not a JSON object}

test crosscheck-report-3 {a report with text after its object fails} -body {
    chimatch::crosscheck::run [signoff_folder trailing {} report_trailing.json]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */report.json is not a JSON object}

test crosscheck-report-4 {a report without checks.spec fails, although the run logs are in place} -body {
    chimatch::crosscheck::run [signoff_folder no-spec {} report_no_spec.json]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */report.json holds no spec check (checks.spec)}

test crosscheck-report-5 {a spec check that could not run fails} -body {
    chimatch::crosscheck::run [signoff_folder spec-error {} report_spec_error.json]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: the spec check of */report.json could not run: there is no \[\[bench\]\] named sp}

# the run logs
test crosscheck-log-1 {a missing run log fails} -body {
    chimatch::crosscheck::run [signoff_folder no-log [dict create sf_80 {}]]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: the run log */spec/sp/sf_80/run.log is missing}

test crosscheck-log-2 {a log without the .ac figure fails} -body {
    chimatch::crosscheck::run [signoff_folder no-figure [dict create fs_m20 [sp_log 15.4 15.4 run_no_ac.txt]]]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */spec/sp/fs_m20/run.log prints no s21_ac_min_db}

test crosscheck-log-3 {a garbled figure fails} -body {
    lmap value {nan 1.2.3 15.5dB -inf {}} {
        set report [signoff_folder garbled [dict create tt_27 [sp_log 15.5 $value]]]
        catch {chimatch::crosscheck::run $report} message options
        list [dict get $options -errorcode] [regsub {^crosscheck: s21_ac_min_db in \S+/sp/tt_27/run.log } $message {}]
    }
} -result {{CHIMATCH {is not a finite number ('nan')}} {CHIMATCH {is not a finite number ('1.2.3')}} {CHIMATCH {is not a finite number ('15.5dB')}} {CHIMATCH {is not a finite number ('-inf')}} {CHIMATCH {is not a finite number ('')}}}

test crosscheck-log-4 {a figure printed twice fails} -body {
    chimatch::crosscheck::run [signoff_folder twice [dict create ss_80 [sp_log 15.5 15.5 run_twice.txt]]]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */spec/sp/ss_80/run.log prints s21_min_db 2 times}

test crosscheck-log-5 {a run log newer than the report fails} -body {
    set report [signoff_folder newer]
    set log [file join [file dirname $report] spec sp ff_m20 run.log]
    file mtime $log [expr {[file mtime $report] + 60}]
    chimatch::crosscheck::run $report
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */spec/sp/ff_m20/run.log is newer than */report.json, so it is not part of that sign-off run}

# command line
test crosscheck-cli-1 {crosscheck prints a line for every corner and the worst, and passes} -body {
    set report [signoff_folder cli-pass [dict create sf_m20 [sp_log 15.3544 15.4]]]
    lassign [run_chimatch crosscheck --report $report] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 4] [lindex $lines end]
} -result {0 9 {  sf_m20     15.3544   15.4000   -0.0456 dB  held} {  worst -0.0456 dB at sf_m20, 7 of 7 corners held}}

test crosscheck-cli-2 {crosscheck exits with 1 when a corner misses} -body {
    set report [signoff_folder cli-miss [dict create fs_80 [sp_log 15.7 15.5]]]
    lassign [run_chimatch crosscheck --report $report] status output
    list $status [lindex [split $output \n] 7] [lindex [split $output \n] end]
} -result {1 {  fs_80      15.7000   15.5000   +0.2000 dB  missed} {chimatch: crosscheck: missed by s21 at fs_80}}

test crosscheck-cli-3 {crosscheck of a missing report exits with 1} -body {
    run_chimatch crosscheck --report [file join [scratch crosscheck-cli-none] report.json]
} -match glob -result {1 {chimatch: crosscheck: the sign-off report */report.json is missing}}

test crosscheck-cli-4 {crosscheck with an unknown option is a bad call} -body {
    lindex [run_chimatch crosscheck --corner tt_27] 0
} -result 2

test crosscheck-cli-5 {the report is that of the project's sign-off run unless named} -body {
    chimatch::crosscheck::default_report
} -result [file join $root build signoff lna report.json]

cleanupTests
