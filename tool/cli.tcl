namespace eval ::chimatch::cli {
    variable usage {usage: chimatch command ?arguments?

commands:
  sizes ?file?        print the device sizes (default design/sizes.tcl)
  doctor ?-kit name?  check the tools, the kit and the sizes file
  tables ?--jobs n? ?--corners names? ?--kit name?
                      device, noise and resistor tables of every corner into build/tables/
  size                not built yet
  predict ?--corner name? ?--netlist file?
                      operating point of every transistor from the tables and the sizes,
                      and from it Zin, S11, S21, NF with its terms and IIP3 with each
                      device's products, into build/predict/; an extracted netlist adds
                      its wiring capacitance
  check ?--corner name? ?--netlist file? ?--dc-only?
                      the prediction against .op and the sp, noise and two-tone
                      benches, held against the tolerances and against the predict:
                      rows of signoff/pending; --dc-only leaves out the benches
  crosscheck ?--report file?
                      S21 of the sp bench's .sp analysis against its .ac analysis,
                      within 0.1 dB, and the twotone bench's IIP3 at -40 dBm against
                      that of its measured slopes, within 0.5 dB, and its IM3 slope
                      against 3, within 0.2, at every corner, from the run logs
                      beside the sign-off report (default build/signoff/lna/report.json)
  bias ?--write? ?--netlist file?
                      sizes the constant-gm cell for the branch currents in the
                      sizes file's targets (--write puts them into it), and prints
                      its currents, gm1, gm2, gm3 + gm4 and gm5 at every corner,
                      predicted and, with a netlist, from .op; a gm outside 5 % of
                      tt_27 must stand in signoff/pending
  op ?--corner name? ?--netlist file?
                      operating point of every transistor into build/op/
  sim bench ?--corner name? ?--netlist file?
                      run one testbench, print its figures and its run time}
}

proc ::chimatch::main {arguments} {
    variable ::chimatch::cli::usage
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    try {
        switch -exact -- $command {
            sizes {
                return [cli::sizes {*}$rest]
            }
            doctor {
                return [cli::doctor {*}$rest]
            }
            op {
                return [cli::op {*}$rest]
            }
            sim {
                return [cli::sim {*}$rest]
            }
            tables {
                return [cli::tables {*}$rest]
            }
            predict {
                return [cli::predict {*}$rest]
            }
            check {
                return [cli::check {*}$rest]
            }
            crosscheck {
                return [cli::crosscheck {*}$rest]
            }
            size {
                fail "$command is not built yet"
            }
            bias {
                return [cli::bias {*}$rest]
            }
            help - -help - --help {
                puts $usage
                return 0
            }
            {} {
                puts stderr $usage
                return 2
            }
            default {
                puts stderr "chimatch: unknown command '$command'\n\n$usage"
                return 2
            }
        }
    } trap {CHIMATCH USAGE} {message} {
        puts stderr "chimatch: $message\n\n$usage"
        return 2
    } trap CHIMATCH {message} {
        puts stderr "chimatch: $message"
        return 1
    } trap {TCL WRONGARGS} {message} {
        puts stderr "chimatch: wrong arguments for $command\n\n$usage"
        return 2
    }
}

proc ::chimatch::cli::sizes {{path {}}} {
    set sizes [::chimatch::sizes::load $path]
    foreach device [::chimatch::sizes::devices $sizes] {
        if {[dict exists $sizes $device.model]} {
            set model [dict get $sizes $device.model]
        } else {
            set model cap_mim_m3_1
        }
        set values {}
        foreach field {wf nf l w mult} {
            if {[dict exists $sizes $device.$field]} {
                lappend values $field=[dict get $sizes $device.$field]
            }
        }
        puts [format {%-7s %-19s %s} $device $model [join $values]]
    }
    return 0
}

proc ::chimatch::cli::doctor {args} {
    set kit sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne {}} {
        set kit $::env(PDK)
    }
    if {[llength $args] == 2 && [lindex $args 0] eq "-kit"} {
        set kit [lindex $args 1]
    } elseif {[llength $args] != 0} {
        ::chimatch::fail "usage: chimatch doctor ?-kit name?"
    }

    set problems 0
    foreach tool $::chimatch::tools {
        if {[catch {::chimatch::require_tool $tool} result]} {
            puts "missing  $result"
            incr problems
        } else {
            puts "ok       $tool ($result)"
        }
    }
    if {[catch {::chimatch::require_kit $kit} result]} {
        puts "refused  $result"
        incr problems
    } else {
        puts "ok       kit $kit ($result)"
    }
    if {[catch {::chimatch::sizes::load} result]} {
        puts "broken   $result"
        incr problems
    } else {
        puts "ok       sizes ([llength [::chimatch::sizes::devices $result]] devices)"
    }

    if {$problems > 0} {
        ::chimatch::fail "doctor found $problems problem(s)"
    }
    return 0
}

# options of op and sim
proc ::chimatch::cli::options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        throw {CHIMATCH USAGE} "options come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match --* $key] || ![dict exists $defaults $name]} {
            throw {CHIMATCH USAGE} "unknown option $key"
        }
        dict set options $name $value
    }
    return $options
}

proc ::chimatch::cli::op {args} {
    set root $::chimatch::root
    set options [options $args [dict create corner tt_27 \
        netlist [file join $root build netlist chimatch_lna.spice]]]
    set tablefile [::chimatch::op::table [dict get $options netlist] [dict get $options corner] \
        [file join $root build op]]
    puts -nonewline [::chimatch::read_text $tablefile]
    puts "written to $tablefile"
    return 0
}

proc ::chimatch::cli::sim {bench args} {
    set root $::chimatch::root
    set options [options $args [dict create corner tt_27 \
        netlist [file join $root build netlist chimatch_lna.spice]]]
    set corner [dict get $options corner]
    set netlist [dict get $options netlist]

    # two shells may run one bench at one corner at once, so the folder also
    # names the netlist and this process
    set name [join [list [file rootname [file tail $bench]] $corner \
        [file rootname [file tail $netlist]] [pid]] _]
    set folder [file join $root build sim $name]
    file delete -force $folder
    set result [::chimatch::sim::run $bench $netlist $corner $folder]
    dict for {name value} [dict get $result figures] {
        puts "$name = $value"
    }
    puts [format "seconds = %.1f" [dict get $result seconds]]
    puts "devices = [::chimatch::sim::devices $netlist]"
    puts "run folder: $folder"
    return 0
}

proc ::chimatch::cli::tables {args} {
    set kit $::chimatch::kit
    if {[info exists ::env(PDK)] && $::env(PDK) ne {}} {
        set kit $::env(PDK)
    }
    set options [options $args [dict create jobs 1 corners {} kit $kit]]
    set seconds [::chimatch::tables::build -jobs [dict get $options jobs] \
        -corners [split [dict get $options corners] ,] -kit [dict get $options kit]]
    puts "tables written to [::chimatch::tables::folder]"
    puts [format "seconds = %.1f" $seconds]
    return 0
}

proc ::chimatch::cli::predict {args} {
    set options [options $args [dict create corner tt_27 netlist {}]]
    set corner [dict get $options corner]
    set prediction [::chimatch::predict::block $corner]
    set path [::chimatch::predict::write $prediction [file join [::chimatch::predict::folder] $corner.tsv]]
    puts [::chimatch::predict::summary $prediction]
    puts "written to $path"

    set name ${corner}_response.txt
    if {[dict get $options netlist] ne {}} {
        set response [::chimatch::response::block $prediction netlist [dict get $options netlist]]
        set name ${corner}_response_[file tail [file dirname [file normalize [dict get $options netlist]]]].txt
    } else {
        set response [::chimatch::response::block $prediction]
    }
    set text [::chimatch::response::report $response]
    if {[dict exists $response extra]} {
        set wires [lmap {net farads} [dict get $response extra] {format "%s %.1f fF" $net [expr {$farads * 1e15}]}]
        append text "\nwiring capacitance of [dict get $options netlist]: [join $wires {, }]"
    }
    set path [file join [::chimatch::predict::folder] $name]
    set handle [open $path w]
    puts $handle "# chimatch small-signal prediction, written by chimatch predict"
    puts $handle $text
    close $handle
    puts "\n$text"
    puts "written to $path"
    return 0
}

proc ::chimatch::cli::check {args} {
    set root $::chimatch::root
    set dc_only [expr {"--dc-only" in $args}]
    set options [options [lsearch -all -inline -not -exact $args --dc-only] [dict create corner tt_27 \
        netlist [file join $root build netlist chimatch_lna.spice]]]
    set corner [dict get $options corner]
    set result [::chimatch::check::run $corner netlist [dict get $options netlist] dc_only $dc_only]
    set text [::chimatch::check::report $result]
    set path [file join $root build check [dict get $result corner]_[dict get $result view].txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    puts $text
    set errors [llength [dict get $result errors]]
    if {$errors} {
        ::chimatch::fail "check: $errors figure(s) disagree with signoff/pending"
    }
    return 0
}

proc ::chimatch::cli::crosscheck {args} {
    set options [options $args [dict create report [::chimatch::crosscheck::default_report]]]
    set result [::chimatch::crosscheck::run [dict get $options report]]
    puts [::chimatch::crosscheck::summary $result]
    set misses [::chimatch::crosscheck::misses $result]
    if {[llength $misses]} {
        ::chimatch::fail "crosscheck: missed by [join $misses {; }]"
    }
    return 0
}

proc ::chimatch::cli::bias {args} {
    set root $::chimatch::root
    set write [expr {"--write" in $args}]
    set options [options [lsearch -all -inline -not -exact $args --write] [dict create netlist {} \
        pending [file join $root signoff pending]]]
    set sizes [::chimatch::sizes::default_path]
    set sized [::chimatch::bias::size]
    set lines [list "sizing at tt_27 for M2 [format %.1f [expr {[dict get $sized targets M2.id] * 1e6}]] uA and M4 [format %.1f [expr {[dict get $sized targets M4.id] * 1e6}]] uA: vbn [format %.4f [dict get $sized levels vbn]] V, vbp [format %.4f [dict get $sized levels vbp]] V"]
    dict for {key value} [dict get $sized lengths] {
        lappend lines [format "%s = %.3f um" $key $value]
    }
    if {$write} {
        ::chimatch::bias::write $sizes [dict get $sized lengths]
        lappend lines "written to $sizes"
    }

    set predicted [::chimatch::bias::corners]
    set prediction [::chimatch::predict::block tt_27]
    dict for {line filter} [::chimatch::bias::filters $prediction] {
        lappend lines [format "%s line: %s %.1f kohm, %s %.3f pF, corner %.3f MHz%s" $line \
            [dict get $filter resistor] [expr {[dict get $filter r] / 1e3}] [dict get $filter capacitor] \
            [expr {[dict get $filter c] * 1e12}] [expr {[dict get $filter frequency] / 1e6}] \
            [expr {[dict get $filter held] ? "" : ", above 10 MHz"}]]
        if {![dict get $filter held]} {
            set failed 1
        }
    }
    lappend lines "" [::chimatch::bias::report $predicted "predicted by the tool"]
    set views [list tool $predicted]
    if {[dict get $options netlist] ne {}} {
        set netlist [dict get $options netlist]
        set simulated [::chimatch::bias::simulated $netlist]
        set view [::chimatch::check::view $netlist]
        lappend lines "" [::chimatch::bias::report $simulated ".op of $netlist"]
        lappend views $view $simulated
    }
    set errors {}
    foreach {view table} $views {
        lassign [::chimatch::bias::verdict [::chimatch::bias::spread $table] [dict get $options pending] $view] judged found
        set misses [lmap row $judged {if {[lindex $row 3] eq "held"} continue; format "%s %s %+.1f %% (%s)" {*}[lrange $row 0 1] [expr {[lindex $row 2] * 100}] [lindex $row 3]}]
        lappend lines "" "$view: gm1, gm2 and gm3 + gm4 within 5 % of tt_27 at [expr {[llength $judged] - [llength $misses]}] of [llength $judged] points"
        lappend lines {*}$misses
        lappend errors {*}$found
    }
    foreach error $errors {
        lappend lines "error: $error"
    }
    set text [join $lines \n]
    set path [file join $root build bias report_[expr {[dict get $options netlist] eq {} ? "tool" : [::chimatch::check::view [dict get $options netlist]]}].txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    puts $text
    if {[info exists failed]} {
        ::chimatch::fail "bias: a gate line's filter corner lies above 10 MHz"
    }
    if {[llength $errors]} {
        ::chimatch::fail "bias: [llength $errors] spread figure(s) disagree with signoff/pending"
    }
    return 0
}
