namespace eval ::chimatch::crosscheck {
    # a figure of a bench held at every corner of the limits file, within a
    # bound, against another figure of the same run log or against a number
    variable pairs {
        s21 {bench sp figure s21_min_db against s21_ac_min_db within 0.1 unit dB}
        iip3 {bench twotone figure iip3_dbm against iip3_slope_dbm within 0.5 unit dB}
        im3_slope {bench twotone figure im3_slope against 3 within 0.2 unit {}}
    }

    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc ::chimatch::crosscheck::default_report {} {
    return [file join $::chimatch::root build signoff lna report.json]
}

# the sign-off report, which must hold a spec check that ran
proc ::chimatch::crosscheck::report {path} {
    if {![file readable $path]} {
        ::chimatch::fail "crosscheck: the sign-off report $path is missing"
    }
    set text [::chimatch::read_text $path]

    # tcllib reads the leading value and drops what follows, and its validate
    # passes a run of several values, so the count of values is held to one
    package require json
    if {[string index [string trimleft $text] 0] ne "\{" || ![::json::validate $text]
            || [llength [::json::many-json2dict $text]] != 1} {
        ::chimatch::fail "crosscheck: $path is not a JSON object"
    }
    set report [::json::json2dict $text]

    if {![dict exists $report checks spec]} {
        ::chimatch::fail "crosscheck: $path holds no spec check (checks.spec)"
    }
    if {[dict exists $report not_run] && "spec" in [dict get $report not_run]} {
        ::chimatch::fail "crosscheck: $path lists the spec check as not run"
    }
    set spec [dict get $report checks spec]
    if {![dict exists $spec status] || [dict get $spec status] ni {pass fail open error}} {
        ::chimatch::fail "crosscheck: the spec check of $path has no verdict"
    }
    if {![dict exists $spec items] || [llength [dict get $spec items]] == 0} {
        ::chimatch::fail "crosscheck: the spec check of $path judged nothing"
    }
    foreach item [dict get $spec items] {
        if {[catch {dict get $item name} name] || [catch {dict get $item status} status]} {
            ::chimatch::fail "crosscheck: the spec check of $path holds an item without name or status"
        }
        if {$name eq "run" && $status eq "error"} {
            set text [expr {[dict exists $item text] ? [dict get $item text] : "no reason given"}]
            ::chimatch::fail "crosscheck: the spec check of $path could not run: $text"
        }
    }
    return $report
}

# signoff names the folder of a run after its corner, with every character
# other than a word character, dot, plus or minus made an underscore
proc ::chimatch::crosscheck::log {folder bench corner} {
    return [file join $folder $bench [regsub -all {[^\w.+-]} $corner _] run.log]
}

# one "name = number" line of an ngspice log
proc ::chimatch::crosscheck::figure {log name} {
    variable number
    if {![file readable $log]} {
        ::chimatch::fail "crosscheck: the run log $log is missing"
    }
    set values {}
    foreach line [split [::chimatch::read_text $log] \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=(.*)$} $line -> found value]
                && [string equal -nocase $found $name]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        ::chimatch::fail "crosscheck: $log prints no $name"
    }
    if {[llength $values] > 1} {
        ::chimatch::fail "crosscheck: $log prints $name [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp $number $value] || [catch {expr {double($value)}} result] || abs($result) == Inf} {
        ::chimatch::fail "crosscheck: $name in $log is not a finite number ('$value')"
    }
    return $result
}

# rows {corner value reference difference held} of one pair, the difference
# being the value less the reference
proc ::chimatch::crosscheck::compare {pair folder corners} {
    variable number
    set against [dict get $pair against]
    set rows {}
    foreach corner $corners {
        set log [log $folder [dict get $pair bench] $corner]
        set value [figure $log [dict get $pair figure]]
        if {[regexp $number $against]} {
            set reference [expr {double($against)}]
        } else {
            set reference [figure $log $against]
        }
        set difference [expr {$value - $reference}]
        lappend rows [list $corner $value $reference $difference \
            [expr {abs($difference) <= [dict get $pair within]}]]
    }
    return $rows
}

# the row of the greatest difference either way, the first of equals
proc ::chimatch::crosscheck::worst {rows} {
    if {[llength $rows] == 0} {
        ::chimatch::fail "crosscheck: no row to judge"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([lindex $row 3]) > abs([lindex $worst 3])} {
            set worst $row
        }
    }
    return $worst
}

# every pair at every corner, from the report's own folder
proc ::chimatch::crosscheck::run {{path ""}} {
    variable pairs
    if {$path eq ""} {
        set path [default_report]
    }
    report $path
    set folder [file join [file dirname $path] spec]
    set corners [dict keys [::chimatch::sim::corners]]

    # a log newer than the report comes from a later sign-off run, which may
    # still be writing, so the two are not read together
    set written [file mtime $path]
    foreach bench [lsort -unique [lmap {name pair} $pairs {dict get $pair bench}]] {
        foreach corner $corners {
            set log [log $folder $bench $corner]
            if {[file exists $log] && [file mtime $log] > $written} {
                ::chimatch::fail "crosscheck: $log is newer than $path, so it is not part of that sign-off run"
            }
        }
    }

    set result [dict create]
    dict for {name pair} $pairs {
        set rows [compare $pair $folder $corners]
        dict set result $name [dict merge $pair [dict create rows $rows worst [worst $rows]]]
    }
    return $result
}

proc ::chimatch::crosscheck::summary {result} {
    set lines {}
    dict for {name pair} $result {
        set unit [expr {[dict get $pair unit] eq "" ? "" : " [dict get $pair unit]"}]
        lappend lines "[dict get $pair bench]: [dict get $pair figure] against [dict get $pair against], within [dict get $pair within]$unit"
        foreach row [dict get $pair rows] {
            lassign $row corner value reference difference held
            lappend lines [format "  %-8s %9.4f %9.4f %+9.4f%s  %s" $corner $value $reference $difference $unit \
                [expr {$held ? "held" : "missed"}]]
        }
        lassign [dict get $pair worst] corner value reference difference held
        set count [llength [lsearch -all -exact -index 4 [dict get $pair rows] 1]]
        lappend lines [format "  worst %+.4f%s at %s, %d of %d corners held" $difference $unit $corner \
            $count [llength [dict get $pair rows]]]
    }
    return [join $lines \n]
}

# "pair at corners" of every pair that misses somewhere
proc ::chimatch::crosscheck::misses {result} {
    set misses {}
    dict for {name pair} $result {
        set corners [lmap row [dict get $pair rows] {
            if {[lindex $row 4]} continue
            lindex $row 0
        }]
        if {[llength $corners]} {
            lappend misses "$name at [join $corners {, }]"
        }
    }
    return $misses
}
