source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch biasnoise]
set corner [chimatch::sim::corner tt_27]
set kelvin [expr {273.15 + [dict get $corner temp]}]
set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]

# tolerances: the hand calculation leaves out M12's drain node and the resistors'
# own capacitance at vbn (about 0.3 %); the bench takes the bias cell as the thermal
# noise of its output conductance (within 2 % of the per-source sum at tt_27)
set line_tolerance 0.02
set method_tolerance 0.05

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "the run printed no $name, see [dict get $run log]"
    }
    return [dict get $figures $name]
}

# the bench's figure, which must be a positive number
proc bias_delta {run} {
    set value [figure $run bias_nf_delta_db]
    if {![string is double -strict $value] || !($value > 0)} {
        error "bias_nf_delta_db is $value, not a positive number of dB, see [dict get $run log]"
    }
    return $value
}

# ascii raw file of one plot: name -> values
proc read_raw {path} {
    set text [read_file $path]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {No\. Points:\s*(\d+)} $text -> points]} {
        error "$path is not an ascii raw file"
    }
    set start [string first "\nVariables:" $text]
    set values [string first "\nValues:" $text]
    if {$start < 0 || $values < 0} {
        error "$path has no variables or values"
    }
    set names {}
    foreach line [lrange [split [string range $text $start $values] \n] 2 end] {
        if {[llength $line] >= 2} {
            lappend names [lindex $line 1]
        }
    }
    set numbers [string range $text [expr {$values + 8}] end]
    if {[llength $names] != $count || [llength $numbers] != $points * ($count + 1)} {
        error "$path holds [llength $names] names and [llength $numbers] numbers for $count variables at $points points"
    }
    set plot [dict create]
    foreach name $names {
        dict set plot $name {}
    }
    for {set point 0} {$point < $points} {incr point} {
        set at [expr {$point * ($count + 1) + 1}]
        foreach name $names value [lrange $numbers $at [expr {$at + $count - 1}]] {
            dict lappend plot $name $value
        }
    }
    return $plot
}

# per-source vectors of a noise plot; a part (.id, _thermal and the like) is left out
proc noise_sources {plot} {
    set names [lsearch -all -inline -glob [dict keys $plot] onoise*]
    set names [lsearch -all -inline -not -exact $names onoise_spectrum]
    set sources {}
    foreach name $names {
        if {[regexp {^(.+)_(?:thermal|1overf)$} $name -> whole] && $whole in $names} {
            continue
        }
        if {[regexp {^(.+)\.[^.]+$} $name -> whole] && $whole in $names} {
            continue
        }
        lappend sources $name
    }
    return $sources
}

proc power_sum {plot names point} {
    set sum 0.0
    foreach name $names {
        set sum [expr {$sum + [lindex [dict get $plot $name] $point] ** 2}]
    }
    return $sum
}

# schematic netlist, the line deck and the bench with its noise plot written out
set netlist_folder [file join $folder netlist]
file mkdir $netlist_folder
set built [run sh xschem/netlist.sh $netlist_folder]
set netlist [file join $netlist_folder chimatch_lna.spice]
set setup_error {}
if {[catch {
    if {[lindex $built 0] != 0} {
        error "netlist.sh failed: [lindex $built 1]"
    }
    set line [chimatch::sim::run [file join $cases biasnoise_line.sp] $netlist tt_27 [file join $folder line]]

    set text [read_file benches/noise.sp]
    if {[regexp -all {(?m)^\.endc$} $text] != 1} {
        error "benches/noise.sp has no single .endc"
    }
    regsub {(?m)^\.endc$} $text "set filetype=ascii\nwrite sources.raw\n.endc" text
    set deck [file join $folder noise_sources.sp]
    write_file $deck $text
    file copy -force [file join $root benches package.sp] $folder
    set bench [chimatch::sim::run $deck $netlist tt_27 [file join $folder bench]]
    set plot [read_raw [file join $folder bench sources.raw]]
} message]} {
    set setup_error $message
}

proc ready {} {
    if {$::setup_error ne {}} {
        error "the bias noise case did not run: $::setup_error"
    }
}

proc value {name} {
    return [figure $::line $name]
}

# RFN behind CFN and M12's gate, with MON's diode at its far end:
# v^2 = 4kT R / |1 + jwC (R + 1/(gm + gds))|^2, M12's source following its gate through R12
proc line_hand {} {
    set follower [expr {[value gm_m12] * [value r12]
        / (1 + ([value gm_m12] + [value gmb_m12] + [value gds_m12]) * [value r12])}]
    set capacitance [expr {[value cfn] + ([value cgso_m12] - [value cgs_m12]) * (1 - $follower)
        + [value cgdo_m12] - [value cgd_m12] + [value cgbo_m12] - [value cgb_m12]}]
    set resistance [value rfn]
    set diode [expr {1 / ([value gm_mon] + [value gds_mon])}]
    set w [expr {2 * $::pi * [value frequency_vbn]}]
    set density [expr {4 * $::boltzmann * $::kelvin * $resistance
        / (1 + ($w * $capacitance * ($resistance + $diode)) ** 2)}]
    return [dict create density [expr {sqrt($density)}] capacitance $capacitance resistance $resistance \
        diode $diode follower $follower]
}

# NF with every source against NF without the bias cell's and the gate lines' sources
proc per_source_delta {} {
    set sources [noise_sources $::plot]
    set bias [lsearch -all -inline -regexp $sources {\.xdut\.(xbias\.|xr7\.|xr8\.)}]
    set probes [lsearch -all -inline -glob $sources onoise_rprobe_*]
    set greatest -1e9
    set at 0
    set points [llength [dict get $::plot frequency]]
    for {set point 0} {$point < $points} {incr point} {
        set total [expr {[power_sum $::plot onoise_spectrum $point] - [power_sum $::plot $probes $point]}]
        set quiet [expr {$total - [power_sum $::plot $bias $point]}]
        set delta [expr {10 * log10($total / $quiet)}]
        if {$delta > $greatest} {
            set greatest $delta
            set at [lindex [dict get $::plot frequency] $point]
        }
    }
    return [dict create delta $greatest frequency $at bias $bias]
}

if {$setup_error eq {} && [catch {
    set hand [line_hand]
    set sources [per_source_delta]
    puts "bias noise case at tt_27, schematic netlist"
    puts [format "RFN %.1f kohm, MON 1/(gm + gds) %.2f kohm, C at vbn %.1f fF (CFN %.1f fF, M12's source follows at %.3f)" \
        [expr {[dict get $hand resistance] / 1e3}] [expr {[dict get $hand diode] / 1e3}] \
        [expr {[dict get $hand capacitance] * 1e15}] [expr {[value cfn] * 1e15}] [dict get $hand follower]]
    puts [format "RFN's noise at vbn, %.1f GHz: %.4g nV/rtHz simulated, %.4g nV/rtHz from the formula" \
        [expr {[value frequency_vbn] / 1e9}] [expr {[value rfn_vbn] * 1e9}] [expr {[dict get $hand density] * 1e9}]]
    puts [format "bias_nf_delta_db %.4g dB from the bench, %.4g dB from %d named sources (greatest at %.2f GHz)\n" \
        [figure $bench bias_nf_delta_db] [dict get $sources delta] [llength [dict get $sources bias]] \
        [expr {[dict get $sources frequency] / 1e9}]]
} message]} {
    set setup_error $message
}

# the line

test biasnoise-line-1 "RFN's noise at vbn at 0.1 GHz within [expr {$line_tolerance * 100}] % of the hand calculation" -body {
    ready
    set measured [value rfn_vbn]
    set expected [dict get [line_hand] density]
    set error [expr {abs($measured / $expected - 1)}]
    expr {$error <= $line_tolerance ? "ok"
        : [format "simulated %.4g, hand %.4g V/rtHz, %+.1f %%" $measured $expected [expr {($measured / $expected - 1) * 100}]]}
} -result ok

# the bench's method

test biasnoise-sources-1 {the per-source vectors add up to the output noise} -body {
    ready
    set sources [noise_sources $plot]
    set off {}
    foreach point {0 50 110} {
        set total [power_sum $plot onoise_spectrum $point]
        set sum [power_sum $plot $sources $point]
        if {abs($sum / $total - 1) > 1e-6} {
            lappend off [format "point %d: %.8g of the total" $point [expr {$sum / $total}]]
        }
    }
    expr {$off eq {} ? "ok" : [join $off {; }]}
} -result ok

test biasnoise-sources-2 {the named sources are every device of the bias cell and both gate lines} -body {
    ready
    set expected {xr7 xr8}
    foreach device [dict keys [dict get [read_netlist $netlist] bias_cgm devices]] {
        if {[regexp -nocase {^x[mr]} $device]} {
            lappend expected xbias.[string tolower $device]
        }
    }
    set named [lsort -unique [lmap name [dict get [per_source_delta] bias] {
        regexp -inline {xdut\.((?:xbias\.)?x[^.]+)\.} $name
    }]]
    set named [lsort -unique [lmap match $named {lindex $match 1}]]
    expr {$named eq [lsort $expected] ? "ok" : "named: $named"}
} -result ok

test biasnoise-method-1 "bias_nf_delta_db within [expr {$method_tolerance * 100}] % of NF without the named bias sources" -body {
    ready
    set figure [bias_delta $bench]
    set expected [dict get [per_source_delta] delta]
    set error [expr {abs($figure / $expected - 1)}]
    expr {$error <= $method_tolerance ? "ok"
        : [format "bench %.4g, named sources %.4g dB, %+.1f %%" $figure $expected [expr {($figure / $expected - 1) * 100}]]}
} -result ok

test biasnoise-bench-1 {the bench reaches into the block only by top-level nets, which the extracted netlist keeps} -body {
    set found {}
    foreach line [split [read_file benches/noise.sp] \n] {
        if {[string index $line 0] eq "*"} {
            continue
        }
        foreach word [regexp -all -inline -nocase {[@\w.]*xdut\.[\w.\[\]]*} $line] {
            if {![regexp -nocase {^xdut\.\w+$} $word]} {
                lappend found $word
            }
        }
    }
    set found
} -result {}

# a broken figure

proc fake_run {name log} {
    set run_folder [file join $::folder $name]
    file mkdir $run_folder
    file copy -force [file join $::cases $log] [file join $run_folder ngspice.out]
    write_file [file join $run_folder status] "0\n"
    return [chimatch::sim::finish [dict create deck benches/noise.sp log [file join $run_folder ngspice.out] \
        folder $run_folder started [clock milliseconds]]]
}

test biasnoise-figure-1 {a run without the figure fails} -body {
    bias_delta [fake_run missing biasnoise_missing_out.txt]
} -returnCodes error -match glob -result {the run printed no bias_nf_delta_db, see *}

test biasnoise-figure-2 {a nan figure fails} -body {
    bias_delta [fake_run nan biasnoise_nan_out.txt]
} -returnCodes error -match glob -result {the run printed no bias_nf_delta_db, see *}

test biasnoise-figure-3 {a garbled figure fails} -body {
    bias_delta [fake_run garbled biasnoise_garbled_out.txt]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*cannot read figure line 'bias_nf_delta_db = 3.6e-3.1'*}

test biasnoise-figure-4 {a negative figure fails} -body {
    bias_delta [fake_run negative biasnoise_negative_out.txt]
} -returnCodes error -match glob -result {bias_nf_delta_db is -0.0036, not a positive number of dB, see *}

cleanupTests
