source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixtures [file join $cases crosscheck]
set corners [dict keys [chimatch::sim::corners]]

# an sp run log with the two S21 figures filled in
proc sp_log {sp ac {fixture run_log.txt}} {
    string map [list @sp@ $sp @ac@ $ac] [read_file [file join $::fixtures $fixture]]
}

# a twotone run log with the two intercepts and the IM3 slope filled in
proc twotone_log {iip3 iip3_slope im3_slope {fixture twotone_log.txt}} {
    string map [list @iip3@ $iip3 @iip3_slope@ $iip3_slope @im3_slope@ $im3_slope] \
        [read_file [file join $::fixtures $fixture]]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a sign-off folder with a report and an sp and a twotone run log for each
# corner, taken from sp and twotone where they name the corner (an empty text
# leaves the log out)
proc signoff_folder {name {sp {}} {twotone {}} {report report.json}} {
    set folder [scratch crosscheck-$name]
    set passing [dict create sp [sp_log 1.5497232325e+01 1.5497232325e+01] twotone [twotone_log -16.7912 -16.802 2.983]]
    foreach bench {sp twotone} {
        foreach corner $::corners {
            set text [dict get $passing $bench]
            if {[dict exists [set $bench] $corner]} {
                set text [dict get [set $bench] $corner]
            }
            if {$text ne {}} {
                write_file [file join $folder spec $bench $corner run.log] $text
            }
        }
    }

    # written last, as signoff does, so that no log is newer than the report
    set path [file join $folder report.json]
    write_file $path [read_file [file join $::fixtures $report]]
    return $path
}

proc states {result {pair s21}} {
    lmap row [dict get $result $pair rows] {list [lindex $row 0] [lindex $row 4]}
}

# the worst line of one pair in the summary
proc worst_line {result pair} {
    set lines [split [chimatch::crosscheck::summary $result] \n]
    set header [lsearch -glob $lines "*: [dict get $result $pair figure] against *"]
    lindex $lines [expr {$header + [llength [dict get $result $pair rows]] + 1}]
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

# the bound of 0.5 dB between the two intercepts
test crosscheck-iip3-1 {iip3_dbm above iip3_slope_dbm by 0.51 dB misses that corner, by 0.49 dB holds} -body {
    set report [signoff_folder iip3-above {} [dict create \
        ss_80 [twotone_log -16.29 -16.8 2.983] fs_80 [twotone_log -16.31 -16.8 2.983]]]
    states [chimatch::crosscheck::run $report] iip3
} -result {{tt_27 1} {ss_80 0} {ff_m20 1} {sf_m20 1} {sf_80 1} {fs_m20 1} {fs_80 1}}

test crosscheck-iip3-2 {iip3_dbm below iip3_slope_dbm by 0.51 dB misses that corner, by 0.49 dB holds} -body {
    set report [signoff_folder iip3-below {} [dict create \
        ff_m20 [twotone_log -17.31 -16.8 2.983] sf_80 [twotone_log -17.29 -16.8 2.983]]]
    states [chimatch::crosscheck::run $report] iip3
} -result {{tt_27 1} {ss_80 1} {ff_m20 0} {sf_m20 1} {sf_80 1} {fs_m20 1} {fs_80 1}}

test crosscheck-iip3-3 {the larger of two misses is the worst, whichever corner comes first} -body {
    set second [signoff_folder iip3-worst-second {} [dict create \
        tt_27 [twotone_log -16.2 -16.8 2.983] ss_80 [twotone_log -17.6 -16.8 2.983]]]
    set first [signoff_folder iip3-worst-first {} [dict create \
        tt_27 [twotone_log -17.6 -16.8 2.983] ss_80 [twotone_log -16.2 -16.8 2.983]]]
    lmap report [list $second $first] {worst_line [chimatch::crosscheck::run $report] iip3}
} -result {{  worst -0.8000 dB at ss_80, 5 of 7 corners held} {  worst -0.8000 dB at tt_27, 5 of 7 corners held}}

# the bound of 0.2 about an IM3 slope of 3
test crosscheck-slope-1 {an IM3 slope of 3.21 misses that corner, of 3.19 holds} -body {
    set report [signoff_folder slope-above {} [dict create \
        ss_80 [twotone_log -16.8 -16.8 3.21] fs_80 [twotone_log -16.8 -16.8 3.19]]]
    states [chimatch::crosscheck::run $report] im3_slope
} -result {{tt_27 1} {ss_80 0} {ff_m20 1} {sf_m20 1} {sf_80 1} {fs_m20 1} {fs_80 1}}

test crosscheck-slope-2 {an IM3 slope of 2.79 misses that corner, of 2.81 holds} -body {
    set report [signoff_folder slope-below {} [dict create \
        ff_m20 [twotone_log -16.8 -16.8 2.79] sf_80 [twotone_log -16.8 -16.8 2.81]]]
    states [chimatch::crosscheck::run $report] im3_slope
} -result {{tt_27 1} {ss_80 1} {ff_m20 0} {sf_m20 1} {sf_80 1} {fs_m20 1} {fs_80 1}}

test crosscheck-slope-3 {a slope row carries the slope, the constant and their signed difference} -body {
    set report [signoff_folder slope-row {} [dict create ff_m20 [twotone_log -16.8 -16.8 2.79]]]
    set row [lindex [dict get [chimatch::crosscheck::run $report] im3_slope rows] 2]
    lassign $row corner slope constant difference held
    list $corner $slope $constant [format %.4f $difference] $held
} -result {ff_m20 2.79 3.0 -0.2100 0}

test crosscheck-slope-4 {the larger of two slope misses is the worst, whichever corner comes first} -body {
    set second [signoff_folder slope-worst-second {} [dict create \
        tt_27 [twotone_log -16.8 -16.8 3.25] ff_m20 [twotone_log -16.8 -16.8 2.7]]]
    set first [signoff_folder slope-worst-first {} [dict create \
        tt_27 [twotone_log -16.8 -16.8 2.7] ff_m20 [twotone_log -16.8 -16.8 3.25]]]
    lmap report [list $second $first] {worst_line [chimatch::crosscheck::run $report] im3_slope}
} -result {{  worst -0.3000 at ff_m20, 5 of 7 corners held} {  worst -0.3000 at tt_27, 5 of 7 corners held}}

# the report
test crosscheck-report-1 {a missing report fails} -body {
    set folder [scratch crosscheck-no-report]
    chimatch::crosscheck::run [file join $folder report.json]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: the sign-off report */report.json is missing}

test crosscheck-report-2 {a report cut short is not JSON and fails} -body {
    chimatch::crosscheck::run [signoff_folder cut {} {} report_garbled.json]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */report.json is not a JSON object}

test crosscheck-report-3 {a report with text after its object fails} -body {
    chimatch::crosscheck::run [signoff_folder trailing {} {} report_trailing.json]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */report.json is not a JSON object}

test crosscheck-report-4 {a report without checks.spec fails, although the sp and twotone run logs are in place} -body {
    chimatch::crosscheck::run [signoff_folder no-spec {} {} report_no_spec.json]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */report.json holds no spec check (checks.spec)}

test crosscheck-report-5 {a spec check that could not run fails} -body {
    chimatch::crosscheck::run [signoff_folder spec-error {} {} report_spec_error.json]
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

test crosscheck-log-6 {signoff's folder of a corner has its odd characters made underscores} -body {
    chimatch::crosscheck::log /signoff twotone {tt 27/x=1}
} -result /signoff/twotone/tt_27_x_1/run.log

# the twotone run logs
proc garbled_twotone {figure} {
    lmap value {nan 1.2.3 -16.8dBm -inf {}} {
        set values [dict create iip3_dbm -16.8 iip3_slope_dbm -16.8 im3_slope 3.0]
        dict set values $figure $value
        set report [signoff_folder garbled-twotone {} [dict create sf_m20 [twotone_log {*}[dict values $values]]]]
        catch {chimatch::crosscheck::run $report} message options
        list [dict get $options -errorcode] [regsub "^crosscheck: $figure in \\S+/twotone/sf_m20/run.log " $message {}]
    }
}

test crosscheck-twotone-1 {a missing twotone run log fails} -body {
    chimatch::crosscheck::run [signoff_folder no-twotone {} [dict create fs_m20 {}]]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: the run log */spec/twotone/fs_m20/run.log is missing}

test crosscheck-twotone-2 {a twotone log without iip3_slope_dbm fails} -body {
    chimatch::crosscheck::run [signoff_folder no-iip3-slope {} [dict create \
        ss_80 [twotone_log -16.8 -16.8 3.0 twotone_no_slope.txt]]]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */spec/twotone/ss_80/run.log prints no iip3_slope_dbm}

test crosscheck-twotone-3 {a twotone log without im3_slope fails} -body {
    set text [regsub -line {^im3_slope = .*\n} [twotone_log -16.8 -16.8 3.0] {}]
    chimatch::crosscheck::run [signoff_folder no-im3-slope {} [dict create tt_27 $text]]
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */spec/twotone/tt_27/run.log prints no im3_slope}

test crosscheck-twotone-4 {a garbled iip3_dbm fails} -body {
    garbled_twotone iip3_dbm
} -result {{CHIMATCH {is not a finite number ('nan')}} {CHIMATCH {is not a finite number ('1.2.3')}} {CHIMATCH {is not a finite number ('-16.8dBm')}} {CHIMATCH {is not a finite number ('-inf')}} {CHIMATCH {is not a finite number ('')}}}

test crosscheck-twotone-5 {a garbled iip3_slope_dbm fails} -body {
    garbled_twotone iip3_slope_dbm
} -result {{CHIMATCH {is not a finite number ('nan')}} {CHIMATCH {is not a finite number ('1.2.3')}} {CHIMATCH {is not a finite number ('-16.8dBm')}} {CHIMATCH {is not a finite number ('-inf')}} {CHIMATCH {is not a finite number ('')}}}

test crosscheck-twotone-6 {a garbled im3_slope fails} -body {
    garbled_twotone im3_slope
} -result {{CHIMATCH {is not a finite number ('nan')}} {CHIMATCH {is not a finite number ('1.2.3')}} {CHIMATCH {is not a finite number ('-16.8dBm')}} {CHIMATCH {is not a finite number ('-inf')}} {CHIMATCH {is not a finite number ('')}}}

test crosscheck-twotone-7 {a twotone log newer than the report fails} -body {
    set report [signoff_folder newer-twotone]
    set log [file join [file dirname $report] spec twotone sf_80 run.log]
    file mtime $log [expr {[file mtime $report] + 60}]
    chimatch::crosscheck::run $report
} -returnCodes error -errorCode CHIMATCH -match glob -result {crosscheck: */spec/twotone/sf_80/run.log is newer than */report.json, so it is not part of that sign-off run}

# command line
test crosscheck-cli-1 {crosscheck prints a line for every pair at every corner and the worst, and passes} -body {
    set report [signoff_folder cli-pass [dict create sf_m20 [sp_log 15.3544 15.4]] [dict create \
        ff_m20 [twotone_log -16.5 -16.8 2.983] sf_m20 [twotone_log -16.8 -16.8 3.1]]]
    lassign [run_chimatch crosscheck --report $report] status output
    set lines [split $output \n]
    list $status [llength $lines] {*}[lmap index {4 8 9 12 17 18 22 end} {lindex $lines $index}]
} -result {0 27 {  sf_m20     15.3544   15.4000   -0.0456 dB  held} {  worst -0.0456 dB at sf_m20, 7 of 7 corners held} {twotone: iip3_dbm against iip3_slope_dbm, within 0.5 dB} {  ff_m20    -16.5000  -16.8000   +0.3000 dB  held} {  worst +0.3000 dB at ff_m20, 7 of 7 corners held} {twotone: im3_slope against 3, within 0.2} {  sf_m20      3.1000    3.0000   +0.1000  held} {  worst +0.1000 at sf_m20, 7 of 7 corners held}}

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

test crosscheck-cli-6 {crosscheck exits with 1 when a twotone row misses, naming every pair and corner} -body {
    set report [signoff_folder cli-miss-twotone {} [dict create \
        tt_27 [twotone_log -16.8 -16.8 2.7] ss_80 [twotone_log -16.2 -16.8 2.983] fs_80 [twotone_log -16.8 -16.8 3.3]]]
    lassign [run_chimatch crosscheck --report $report] status output
    set lines [split $output \n]
    list $status {*}[lmap index {11 19 25 end} {lindex $lines $index}]
} -result {1 {  ss_80     -16.2000  -16.8000   +0.6000 dB  missed} {  tt_27       2.7000    3.0000   -0.3000  missed} {  fs_80       3.3000    3.0000   +0.3000  missed} {chimatch: crosscheck: missed by iip3 at ss_80; im3_slope at tt_27, fs_80}}

cleanupTests
