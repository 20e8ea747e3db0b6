source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [file join $cases devices_small.tcl]
set folder [scratch tables_small]
set built [catch {
    chimatch::tables::build -jobs 2 -corners {tt_27 ss_80} -config $small -folder $folder
} message]
if {$built} {
    puts "table build failed: $message"
}
set tt [chimatch::lookup::load tt_27 $folder]
set ss [chimatch::lookup::load ss_80 $folder]

# one device alone at one bias, with the table's sign conventions
proc single_op {corner flavour length vgs vds vsb {name op} {width 5.0}} {
    set kit [chimatch::require_kit sky130A]
    set sign [expr {[string match p* $flavour] ? -1 : 1}]
    set deck [list "* single device for the table tests" \
        ".lib $kit/libs.tech/combined/sky130.lib.spice [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vg g 0 [expr {$sign * $vgs}]" "vd d 0 [expr {$sign * $vds}]" "vb b 0 [expr {-$sign * $vsb}]" \
        "x1 d g 0 b sky130_fd_pr__$flavour w=$width l=$length nf=1" ".control" "op"]
    foreach parameter {id gm gmbs gds cgg vth} {
        lappend deck "let p_$parameter = abs(@m.x1.msky130_fd_pr__$flavour\[$parameter\])" "print p_$parameter"
    }
    lappend deck ".endc" ".end"
    set run [scratch single_$name]
    set handle [open [file join $run op.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set here [pwd]
    cd $run
    set output [exec ngspice -b op.sp 2>@1]
    cd $here
    set result [dict create]
    foreach {-> key value} [regexp -all -inline {(?n)^p_(\w+) = (\S+)$} $output] {
        dict set result $key $value
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

test tables-build-1 {the small tables are written for both corners} -body {
    list $built [file exists [file join $folder tt_27.tsv]] [file exists [file join $folder noise_ss_80.tsv]]
} -result {0 1 1}

test tables-build-2 {the table header names every column with its unit} -body {
    join [lrange [split [lindex [split [read_file [file join $folder tt_27.tsv]] \n] 1] \t] 6 end]
} -result {id[A] gm[S] gmb[S] gds[S] cgs[F] cgd[F] cgg[F] cdb[F] csb[F] vth[V] gmid[1/V] ft[Hz] d2id[A/V2] d3id[A/V3] cgso[F] cgdo[F]}

test tables-build-3 {each run folder holds the project's .spiceinit} -body {
    lmap run {run_dc_tt_27 run_noise_ss_80} {
        split [string trim [read_file [file join $folder $run .spiceinit]]] \n
    }
} -result {{{set enable_noisy_r} {set ngbehavior=hsa} {set num_threads=1}} {{set enable_noisy_r} {set ngbehavior=hsa} {set num_threads=1}}}

# rows against single-device runs
set corners [chimatch::sim::corners]
foreach {label table corner flavour length vgs vds} {
    tt_n015 tt tt_27 nfet_01v8 0.15 0.8 0.9
    tt_n050 tt tt_27 nfet_01v8 0.5 0.7 0.6
    tt_p015 tt tt_27 pfet_01v8 0.15 0.9 0.9
    ss_n015 ss ss_80 nfet_01v8 0.15 0.8 0.9
    ss_p015 ss ss_80 pfet_01v8 0.15 0.9 0.9
} {
    test tables-op-$label "a $flavour row at $corner agrees with a single-device .op within 2 %" -body {
        set op [single_op [dict get $corners $corner] $flavour $length $vgs $vds 0.0 $label]
        set misses {}
        foreach {column parameter} {gm gm gds gds cgg cgg id id} {
            set value [chimatch::lookup::value [set $table] $flavour $length 0.0 $vds $vgs $column]
            if {![near $value [dict get $op $parameter] 0.02]} {
                lappend misses "$column $value against [dict get $op $parameter]"
            }
        }
        set misses
    } -result {}
}

test tables-op-between {a point between grid lines is interpolated within 2 % of the .op} -body {
    set op [single_op [dict get $corners tt_27] nfet_01v8 0.15 0.8125 0.95 0.2 between]
    set misses {}
    foreach {column parameter} {gm gm id id} {
        set value [chimatch::lookup::value $tt nfet_01v8 0.15 0.2 0.95 0.8125 $column]
        if {![near $value [dict get $op $parameter] 0.02]} {
            lappend misses "$column $value against [dict get $op $parameter]"
        }
    }
    set misses
} -result {}

test tables-vsb-1 {the VSB = 0.8 V rows give the threshold shift and gmb/gm of the .op} -body {
    set corner [dict get $corners tt_27]
    set zero [single_op $corner nfet_01v8 0.15 0.9 0.9 0.0 vsb0]
    set back [single_op $corner nfet_01v8 0.15 0.9 0.9 0.8 vsb8]
    set shift [expr {[chimatch::lookup::value $tt nfet_01v8 0.15 0.8 0.9 0.9 vth]
                     - [chimatch::lookup::value $tt nfet_01v8 0.15 0.0 0.9 0.9 vth]}]
    set ratio [expr {[chimatch::lookup::value $tt nfet_01v8 0.15 0.8 0.9 0.9 gmb]
                     / [chimatch::lookup::value $tt nfet_01v8 0.15 0.8 0.9 0.9 gm]}]
    set expected_shift [expr {[dict get $back vth] - [dict get $zero vth]}]
    set expected_ratio [expr {[dict get $back gmbs] / [dict get $back gm]}]
    list [near $shift $expected_shift 0.02] [near $ratio $expected_ratio 0.02] [expr {$shift > 0.1}]
} -result {1 1 1}

test tables-length-1 {a length between the grid lines agrees with a single-device .op within 10 %} -body {
    set op [single_op [dict get $corners tt_27] nfet_01v8 0.3 0.8 0.9 0.0 length03]
    set misses {}
    foreach {column parameter} {gm gm id id} {
        set value [chimatch::lookup::value $tt nfet_01v8 0.3 0.0 0.9 0.8 $column]
        if {![near $value [dict get $op $parameter] 0.1]} {
            lappend misses "$column $value against [dict get $op $parameter]"
        }
    }
    set misses
} -result {}

test tables-vsb-2 {a lookup on the top VSB row at VGS = 0 gives the row's own value} -body {
    set bylength [dict get $tt nfet_01v8 0.15]
    set top [lindex [lsort -real [dict keys $bylength]] end]
    set byvds [dict get $bylength $top]
    set drain [lindex [dict keys $byvds] [lsearch -exact -real [dict keys $byvds] 0.9]]
    lassign [dict get $byvds $drain] grid columns
    set expected [lindex [dict get $columns cgg] [lsearch -exact -real $grid 0.0]]
    expr {[chimatch::lookup::value $tt nfet_01v8 0.15 $top 0.9 0.0 cgg] == $expected}
} -result 1

# derivatives against separate runs at VGS - 2h .. VGS + 2h
test tables-derivative-1 {d3id and d2id agree with finite differences of five separate .op runs} -body {
    set corner [dict get $corners tt_27]
    set h 0.025
    set v0 0.75
    foreach k {-2 -1 0 1 2} {
        set current($k) [dict get [single_op $corner nfet_01v8 0.15 [expr {$v0 + $k * $h}] 0.9 0.0 d$k] id]
    }
    set d3 [expr {($current(2) - 2 * $current(1) + 2 * $current(-1) - $current(-2)) / (2 * $h ** 3)}]
    set d2 [expr {($current(1) - 2 * $current(0) + $current(-1)) / ($h * $h)}]
    list [near [chimatch::lookup::value $tt nfet_01v8 0.15 0.0 0.9 $v0 d3id] $d3 0.02] \
        [near [chimatch::lookup::value $tt nfet_01v8 0.15 0.0 0.9 $v0 d2id] $d2 0.02]
} -result {1 1}

# range edges
foreach {label args result} {
    vds_inside  {nfet_01v8 0.15 0.0 1.8 0.8 gm}   ok
    vds_past    {nfet_01v8 0.15 0.0 1.81 0.8 gm}  {vds 1.81 V is outside the table (0 to 1.8 V)}
    vgs_inside  {nfet_01v8 0.15 0.0 0.9 1.8 id}   ok
    vgs_past    {nfet_01v8 0.15 0.0 0.9 1.81 id}  {vgs 1.81 V is outside the table (0 to 1.8 V)}
    vgs_below   {nfet_01v8 0.15 0.0 0.9 -0.01 id} {vgs -0.01 V is outside the table (0 to 1.8 V)}
    vsb_inside  {nfet_01v8 0.15 0.8 0.9 0.8 gm}   ok
    vsb_past    {nfet_01v8 0.15 0.81 0.9 0.8 gm}  {vsb 0.81 V is outside the table (0.0 to 0.8 V)}
    l_inside    {nfet_01v8 0.5 0.0 0.9 0.8 gm}    ok
    l_past      {nfet_01v8 0.51 0.0 0.9 0.8 gm}   {length of nfet_01v8 0.51 um is outside the table (0.15 to 0.5 um)}
    l_below     {nfet_01v8 0.149 0.0 0.9 0.8 gm}  {length of nfet_01v8 0.149 um is outside the table (0.15 to 0.5 um)}
    no_flavour  {nfet_01v8_lvt 0.35 0.0 0.9 0.8 gm} {the table has no nfet_01v8_lvt}
    no_column   {nfet_01v8 0.15 0.0 0.9 0.8 gain}  {unknown column gain*}
    no_current  {nfet_01v8 0.15 0.0 0.0 0.8 gmid}  {gmid of nfet_01v8 is not defined*}
} {
    test tables-range-$label "range edge: $label" -body {
        if {[catch {chimatch::lookup::value $tt {*}$args} message]} {
            set message
        } else {
            string cat ok
        }
    } -match glob -result $result
}

test tables-gmid-1 {gm/ID is inverted on the strong-inversion branch} -body {
    set vgs [chimatch::lookup::vgs_for_gmid $tt nfet_01v8 0.15 0.0 0.9 10]
    format %.2f [chimatch::lookup::value $tt nfet_01v8 0.15 0.0 0.9 $vgs gmid]
} -result 10.00

test tables-gmid-2 {a gm/ID above the greatest the device reaches is refused} -body {
    chimatch::lookup::vgs_for_gmid $tt pfet_01v8 0.15 0.0 0.9 40
} -returnCodes error -match glob -result {gm/ID 40 of pfet_01v8 is above the greatest in the table*}

test tables-gmid-3 {a gm/ID below the least at full VGS is refused} -body {
    chimatch::lookup::vgs_for_gmid $tt nfet_01v8 0.15 0.0 0.9 0.5
} -returnCodes error -match glob -result {gm/ID 0.5 of nfet_01v8 is below the least in the table*}

test tables-gmid-4 {current density at a gm/ID is the current over the finger width} -body {
    set density [chimatch::lookup::density $tt nfet_01v8 0.15 0.0 0.9 10]
    set id [chimatch::lookup::at_gmid $tt nfet_01v8 0.15 0.0 0.9 10 id]
    near $density [expr {$id / 5.0}] 1e-9
} -result 1

# both orders of unequal inputs
test tables-order-1 {the neighbours on an axis do not depend on the order of the axis} -body {
    lmap axis {{0.15 0.5 0.25} {0.5 0.25 0.15}} {
        lassign [chimatch::lookup::bracket $axis 0.3 length um] lower upper weight
        list $lower $upper [format %.6g $weight]
    }
} -result {{0.25 0.5 0.2} {0.25 0.5 0.2}}

test tables-order-3 {whole-number neighbours and value give a fractional weight} -body {
    chimatch::lookup::bracket {5 40 0.5} 12 length um
} -result {5 40 0.2}

set synthetic {}
foreach {vgs gmid} {0.1 9 0.2 12 0.3 8 0.4 14 0.5 10 0.6 6} {
    lappend synthetic [list nfet_01v8 0.15 5.0 0.0 0.9 $vgs 1e-6 [expr {$gmid * 1e-6}] 0 0 0 0 1e-15 0 0 0.4 $gmid 1e9 0 0 0 0]
}
test tables-order-2 {the inversion picks the crossing at the highest VGS, whatever the row order} -body {
    list [chimatch::lookup::vgs_for_gmid [chimatch::lookup::from_rows $synthetic] nfet_01v8 0.15 0.0 0.9 12] \
        [chimatch::lookup::vgs_for_gmid [chimatch::lookup::from_rows [lreverse $synthetic]] nfet_01v8 0.15 0.0 0.9 12]
} -result {0.45 0.45}

# the noise table
test tables-noise-1 {the noise table has every device, length, gm/ID point and frequency} -body {
    set lines [lrange [split [string trim [read_file [file join $folder noise_tt_27.tsv]]] \n] 2 end]
    llength $lines
} -result [expr {4 * 2 * 3}]

test tables-noise-2 {flicker noise falls with frequency and the channel part is left over} -body {
    set rows {}
    foreach line [lrange [split [string trim [read_file [file join $folder noise_tt_27.tsv]]] \n] 2 end] {
        set row [split $line \t]
        if {[lindex $row 0] eq "nfet_01v8" && [lindex $row 1] eq "0.15" && [lindex $row 4] eq "11"} {
            lappend rows $row
        }
    }
    lassign $rows low middle high
    list [expr {[lindex $low 10] > [lindex $middle 10] && [lindex $middle 10] > [lindex $high 10]}] \
        [expr {[lindex $high 9] > [lindex $high 10]}] \
        [expr {[lindex $high 11] > 0.5 && [lindex $high 11] < 3}]
} -result {1 1 1}

# a second simulation: the drain noise read as a voltage across a noiseless load
test tables-noise-3 {the total density at 1 GHz agrees with a loaded single-device .noise run} -body {
    set row {}
    foreach line [lrange [split [string trim [read_file [file join $folder noise_tt_27.tsv]]] \n] 2 end] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq "nfet_01v8" && [lindex $fields 1] eq "0.15"
                && [lindex $fields 4] eq "11" && [lindex $fields 8] eq "1e+09"} {
            set row $fields
        }
    }
    set vgs [lindex $row 5]
    set kit [chimatch::require_kit sky130A]
    set deck [list "* loaded drain for the noise table test" \
        ".lib $kit/libs.tech/combined/sky130.lib.spice tt" ".temp 27" \
        "vg g 0 dc $vgs ac 1" "vd s 0 0.9" "rload s d 1 noisy=0" \
        "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 nf=1" \
        ".control" "noise v(d) vg lin 2 1e9 1.1e9" "setplot previous" \
        "let density = onoise_spectrum\[0\]^2" "print density" ".endc" ".end"]
    set run [scratch noise_loaded]
    set handle [open [file join $run noise.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set here [pwd]
    cd $run
    set output [exec ngspice -b noise.sp 2>@1]
    cd $here
    regexp {(?n)^density = (\S+)$} $output -> density
    near $density [lindex $row 9] 0.05
} -result 1

# broken runs
test tables-raw-1 {a garbled value line fails} -body {
    chimatch::tables::read_raw [file join $cases raw_garbled.txt]
} -returnCodes error -match glob -result {*cannot read value line*2.5O0000e-02*}

test tables-raw-2 {an empty ngspice output fails} -body {
    chimatch::tables::read_raw [file join $cases raw_empty.txt]
} -returnCodes error -match glob -result {*raw_empty.txt is empty}

test tables-raw-3 {an output cut off before its last point fails} -body {
    chimatch::tables::read_raw [file join $cases raw_short.txt]
} -returnCodes error -match glob -result {*ends after 1 of 3 points}

test tables-raw-4 {a missing ngspice output fails} -body {
    chimatch::tables::read_raw [file join $cases no_such_output.txt]
} -returnCodes error -match glob -result {*no_such_output.txt is missing}

test tables-raw-5 {an output without its number of points fails with the tool's message} -body {
    set code [catch {chimatch::tables::read_raw [file join $cases raw_no_points.txt]} message options]
    list $code [dict get $options -errorcode] [string match {*raw_no_points.txt gives no number of points} $message]
} -result {1 CHIMATCH 1}

test tables-column-1 {a vector of the output is read by name} -body {
    chimatch::tables::column [chimatch::tables::read_raw [file join $cases raw_two_vectors.txt]] V(g)
} -result {1.000000e-01 2.000000e-01}

test tables-column-2 {a vector that ngspice did not write fails} -body {
    chimatch::tables::column [chimatch::tables::read_raw [file join $cases raw_two_vectors.txt]] v(d)
} -returnCodes error -result {the ngspice output has no vector v(d)}

test tables-run-1 {a missing ngspice binary fails with its name} -body {
    with_env [list PATH [path_without ngspice]] {
        chimatch::tables::build -jobs 1 -corners tt_27 -config $small -folder [scratch tables_no_ngspice]
    }
} -returnCodes error -result {ngspice not found on PATH}

test tables-run-2 {a kit that is not on this machine is refused} -body {
    chimatch::tables::build -kit nokit -corners tt_27 -config $small -folder [scratch tables_nokit]
} -returnCodes error -result {kit 'nokit' is not supported, chimatch works with sky130A only}

test tables-run-3 {jobs must be a whole number of at least one} -body {
    chimatch::tables::build -jobs 0 -corners tt_27 -config $small -folder [scratch tables_jobs]
} -returnCodes error -match glob -result {--jobs takes a whole number of at least 1*}

test tables-run-4 {an unknown corner is refused} -body {
    chimatch::tables::build -corners tt_125 -config $small -folder [scratch tables_corner]
} -returnCodes error -match glob -result {unknown corner tt_125*}

test tables-config-1 {a device list with a length that is not a number fails} -body {
    chimatch::tables::config [file join $cases devices_garbled.tcl]
} -returnCodes error -match glob -result {*nfet_01v8.lengths holds 'short', not a positive number}

test tables-config-2 {a device list without the noise points fails} -body {
    chimatch::tables::config [file join $cases devices_no_noise.tcl]
} -returnCodes error -match glob -result {*does not set the array noise}

# the small device list with one more line at its end
proc small_variant {name line} {
    set path [file join [scratch tables_$name] devices.tcl]
    set handle [open $path w]
    puts $handle [read_file $::small]
    puts $handle $line
    close $handle
    return $path
}

test tables-config-3 {a narrow-finger device must carry the width of its name} -body {
    chimatch::tables::config [small_variant width_name {set devices(nfet_01v8@2.width) 2.5}]
} -returnCodes error -match glob -result {*nfet_01v8@2 must name its own finger width, not 2.5}

test tables-config-4 {a resistor with one length fails} -body {
    chimatch::tables::config [small_variant one_length {set resistors(res_high_po_5p73) 5}]
} -returnCodes error -match glob -result {*resistors(res_high_po_5p73) needs at least two lengths}

test tables-config-5 {a resistor without a fixed width fails} -body {
    chimatch::tables::config [small_variant generic {set resistors(res_generic_po) {0.5 5}}]
} -returnCodes error -match glob -result {*res_generic_po is not a kit poly resistor of fixed width}

# resistor table
test tables-resistor-1 {the table's resistance between its lengths agrees with a single .op within 1 %} -body {
    set deck [list "* one resistor for the table tests" \
        ".lib [chimatch::require_kit sky130A]/libs.tech/combined/sky130.lib.spice ss" ".temp 80" \
        "vr r 0 0.1" "xr r 0 0 sky130_fd_pr__res_high_po_5p73 l=12 mult=1 m=1" \
        ".control" "op" "let resistance = 0.1/abs(i(vr))" "print resistance" ".endc" ".end"]
    set run [scratch tables_resistor]
    set handle [open [file join $run deck.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set here [pwd]
    cd $run
    set output [exec ngspice -b deck.sp 2>@1]
    cd $here
    regexp {(?n)^resistance = (\S+)$} $output -> expected
    set table [chimatch::lookup::resistors ss_80 $folder]
    near [chimatch::lookup::resistance $table res_high_po_5p73 12] $expected 0.01
} -result 1

test tables-resistor-2 {a run log without a resistance fails} -body {
    set log [file join [scratch tables_resistor_log] ngspice.out]
    set handle [open $log w]
    puts $handle "resistance0 = 1.2e+02"
    close $handle
    chimatch::tables::resistor_rows [chimatch::tables::config $small] $log
} -returnCodes error -match glob -result {*no resistance of res_high_po_5p73 at l = 40}

# narrow fingers
test tables-narrow-1 {a 2 um finger row agrees with a single 2 um .op within 2 %, and the 5 um row does not} -body {
    set op [single_op [dict get $corners tt_27] nfet_01v8 0.15 0.8 0.9 0.0 narrow 2.0]
    set narrow [chimatch::lookup::value $tt nfet_01v8@2 0.15 0.0 0.9 0.8 id]
    set scaled [expr {0.4 * [chimatch::lookup::value $tt nfet_01v8 0.15 0.0 0.9 0.8 id]}]
    list [near $narrow [dict get $op id] 0.02] [near $scaled [dict get $op id] 0.05]
} -result {1 0}

cleanupTests
