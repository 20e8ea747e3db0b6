source [file join [file dirname [file normalize [info script]]] common.tcl]

proc close_to {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# a table in which every device conducts g (vgs - vt) per finger above vt,
# whatever vds and vsb, so that the d3 branch can be solved in closed form
set law {nfet_01v8 0.15 1e-3 0.4 nfet_01v8_lvt 0.35 0.5e-3 0.3 pfet_01v8 0.15 0.4e-3 0.4}
set rows {}
foreach {flavour length slope threshold} $law {
    foreach vsb {0.0 0.4 0.8} {
        foreach vds {0.0 0.9 1.8} {
            for {set k 0} {$k <= 18} {incr k} {
                set vgs [format %.4g [expr {$k * 0.1}]]
                set id [expr {max(0.0, $slope * ($vgs - $threshold))}]
                lappend rows [list $flavour $length 5.0 $vsb $vds $vgs $id $slope 0 0 0 0 1e-15 0 0 \
                    $threshold 1 1e9 0 0 0 0]
            }
        }
    }
}
set linear [chimatch::lookup::from_rows $rows]

set fingers {M3 24 M4 36 M5 36 M7 0.8 M8 1.6 M9 3.2 M10 1.6 M11 1.6}
set models {M3 nfet_01v8_lvt M4 pfet_01v8 M5 nfet_01v8_lvt M7 pfet_01v8 M8 nfet_01v8_lvt
    M9 nfet_01v8 M10 pfet_01v8 M11 nfet_01v8}
set sizes [dict create]
dict for {device count} $fingers {
    set model [dict get $models $device]
    dict set sizes $device.model $model
    dict set sizes $device.l [expr {$model eq "nfet_01v8_lvt" ? 0.35 : 0.15}]
    dict set sizes $device.w [expr {5.0 * $count}]
}

# closed form of the linear table: I9 = c (V(d3) - vt) with
# c = (s10/s7) s8 gl (1/(s11 gn) + R6) s9 gn / (1 + s9 gn R5)
set gn 1e-3
set gl 0.5e-3
set gp 0.4e-3
set r5 400.0
set r6 1400.0
set port_slope [expr {1.6 / 0.8 * 1.6 * $gl * (1 / (1.6 * $gn) + $r6) * 3.2 * $gn / (1 + 3.2 * $gn * $r5)}]

# chain of the active inductor
test dcpoint-port-1 {I9, V(x) and V(y) of the linear table agree with the closed form} -body {
    set port [chimatch::dcpoint::port $linear $sizes vdd 1.8 vd3 0.5 r5 $r5 r6 $r6]
    set i8 [expr {1.6 * $gl * 0.2}]
    set i10 [expr {2 * $i8}]
    set vx [expr {1.8 - 0.4 - $i8 / (0.8 * $gp)}]
    set vy [expr {0.4 + $i10 / (1.6 * $gn) + $i10 * $r6}]
    list [close_to [dict get $port i9] [expr {$port_slope * 0.2}] 1e-6] \
        [close_to [dict get $port vx] $vx 1e-6] [close_to [dict get $port vy] $vy 1e-6] \
        [close_to [dict get $port i10] $i10 1e-6]
} -result {1 1 1 1}

test dcpoint-port-2 {with V(d3) below M8's threshold the port carries nothing} -body {
    dict get [chimatch::dcpoint::port $linear $sizes vdd 1.8 vd3 0.25 r5 $r5 r6 $r6] i9
} -result 0.0

test dcpoint-port-3 {V(d3) just past the supply fails} -body {
    chimatch::dcpoint::port $linear $sizes vdd 1.8 vd3 1.801 r5 $r5 r6 $r6
} -returnCodes error -errorCode CHIMATCH -result {port: vd3 1.801 V is outside 0 to 1.8 V}

test dcpoint-port-4 {V(d3) just inside the supply is solved} -body {
    string is double -strict [dict get [chimatch::dcpoint::port $linear $sizes vdd 1.8 vd3 0.6 r5 $r5 r6 $r6] i9]
} -result 1

test dcpoint-port-5 {a missing R6 fails} -body {
    chimatch::dcpoint::port $linear $sizes vdd 1.8 vd3 0.5 r5 $r5
} -returnCodes error -errorCode CHIMATCH -result {port: r6 is missing}

test dcpoint-port-6 {an R5 that is not a number fails} -body {
    chimatch::dcpoint::port $linear $sizes vdd 1.8 vd3 0.5 r5 400ohm r6 $r6
} -returnCodes error -errorCode CHIMATCH -result {port: r5 is not a number (400ohm)}

test dcpoint-port-7 {a zero R5 fails} -body {
    chimatch::dcpoint::port $linear $sizes vdd 1.8 vd3 0.5 r5 0 r6 $r6
} -returnCodes error -errorCode CHIMATCH -result {port: r5 must be positive (0)}

test dcpoint-port-8 {sizes without M9 fail} -body {
    chimatch::dcpoint::port $linear [dict remove $sizes M9.w] vdd 1.8 vd3 0.5 r5 $r5 r6 $r6
} -returnCodes error -errorCode CHIMATCH -result {dcpoint: the sizes have no M9.w}

# with a wide M7 and a long R6, V(y) is 1.408 V at V(d3) = 1.7 V, and M9's source
# reaches the table's top VSB of 0.8 V at R5 = 0.8 / (3.2 gn (1.408 - 0.8 - 0.4)) = 1202 ohm
set wide [dict replace $sizes M7.w 50.0]

test dcpoint-port-9 {an R5 that puts M9's source just past the table's VSB range fails} -body {
    chimatch::dcpoint::port $linear $wide vdd 1.8 vd3 1.7 r5 1250 r6 5000
} -returnCodes error -errorCode CHIMATCH -match glob -result {dcpoint: no solution for V(s9) of M9 is bracketed between 0 and 0.8 V*}

test dcpoint-port-10 {an R5 that keeps M9's source just inside the VSB range is solved} -body {
    set port [chimatch::dcpoint::port $linear $wide vdd 1.8 vd3 1.7 r5 1150 r6 5000]
    set vs9 [expr {3.2 * $gn * (1.408 - 0.4) / (1 / 1150.0 + 3.2 * $gn)}]
    list [close_to [dict get $port vy] 1.408 1e-6] [close_to [dict get $port vs9] $vs9 1e-6]
} -result {1 1}

test dcpoint-port-11 {a NaN V(d3) fails} -body {
    chimatch::dcpoint::port $linear $sizes vdd 1.8 vd3 NaN r5 $r5 r6 $r6
} -returnCodes error -errorCode CHIMATCH -result {port: vd3 is not a finite number (NaN)}

# KCL at d3
set linear_args [list vdd 1.8 vbp 1.2 r5 $r5 r6 $r6 vout 0.8]
set i4 [expr {36 * $gp * (0.6 - 0.4)}]
set expected_vd3 [expr {0.3 + $i4 / (24 * $gl + $port_slope)}]

test dcpoint-solve-1 {V(d3) and the branch currents of the linear table agree with the closed form} -body {
    set point [chimatch::dcpoint::solve $linear $sizes {*}$linear_args low 0 high 1.8]
    set overdrive [expr {$expected_vd3 - 0.3}]
    list [close_to [dict get $point vd3] $expected_vd3 1e-6] \
        [close_to [dict get $point i4] $i4 1e-6] \
        [close_to [dict get $point i3] [expr {24 * $gl * $overdrive}] 1e-6] \
        [close_to [dict get $point i9] [expr {$port_slope * $overdrive}] 1e-6] \
        [close_to [dict get $point i5] [expr {36 * $gl * $overdrive}] 1e-6] \
        [close_to [expr {[dict get $point i3] + [dict get $point i9]}] [dict get $point i4] 1e-6]
} -result {1 1 1 1 1 1}

test dcpoint-solve-2 {a search that ends 1 mV below the solution fails} -body {
    chimatch::dcpoint::solve $linear $sizes {*}$linear_args low 0 high [expr {$expected_vd3 - 0.001}]
} -returnCodes error -errorCode CHIMATCH -match glob -result {dcpoint: no solution for V(d3) is bracketed between 0 and *}

test dcpoint-solve-3 {a search that ends 1 mV above the solution finds it} -body {
    set point [chimatch::dcpoint::solve $linear $sizes {*}$linear_args low 0 high [expr {$expected_vd3 + 0.001}]]
    close_to [dict get $point vd3] $expected_vd3 1e-6
} -result 1

test dcpoint-solve-4 {a search that starts 1 mV above the solution fails} -body {
    chimatch::dcpoint::solve $linear $sizes {*}$linear_args low [expr {$expected_vd3 + 0.001}] high 1.8
} -returnCodes error -errorCode CHIMATCH -match glob -result {dcpoint: no solution for V(d3) is bracketed between *}

test dcpoint-solve-5 {a search that starts 1 mV below the solution finds it} -body {
    set point [chimatch::dcpoint::solve $linear $sizes {*}$linear_args low [expr {$expected_vd3 - 0.001}] high 1.8]
    close_to [dict get $point vd3] $expected_vd3 1e-6
} -result 1

test dcpoint-solve-6 {ends of the search in the wrong order fail} -body {
    chimatch::dcpoint::solve $linear $sizes {*}$linear_args low 1.8 high 0
} -returnCodes error -errorCode CHIMATCH -result {solve: low 1.8 V must lie below high 0.0 V}

test dcpoint-solve-7 {V(vbp) just past the supply fails} -body {
    chimatch::dcpoint::solve $linear $sizes {*}[dict replace $linear_args vbp 1.801] low 0 high 1.8
} -returnCodes error -errorCode CHIMATCH -result {solve: vbp 1.801 V is outside 0 to 1.8 V}

test dcpoint-solve-8 {V(vbp) at the supply leaves M4 off and nothing flows} -body {
    set point [chimatch::dcpoint::solve $linear $sizes {*}[dict replace $linear_args vbp 1.8] low 0 high 1.8]
    list [dict get $point i4] [dict get $point i3] [dict get $point i9]
} -result {0.0 0.0 0.0}

test dcpoint-solve-9 {an out level just below ground fails} -body {
    chimatch::dcpoint::solve $linear $sizes {*}[dict replace $linear_args vout -0.001] low 0 high 1.8
} -returnCodes error -errorCode CHIMATCH -result {solve: vout -0.001 V is outside 0 to 1.8 V}

test dcpoint-solve-10 {an out level at ground leaves M5 without current} -body {
    dict get [chimatch::dcpoint::solve $linear $sizes {*}[dict replace $linear_args vout 0] low 0 high 1.8] i5
} -result 0.0

test dcpoint-solve-11 {a missing V(vbp) fails} -body {
    chimatch::dcpoint::solve $linear $sizes {*}[dict remove $linear_args vbp] low 0 high 1.8
} -returnCodes error -errorCode CHIMATCH -result {solve: vbp is missing}

test dcpoint-solve-12 {a V(vbp) that is not a number fails} -body {
    chimatch::dcpoint::solve $linear $sizes {*}[dict replace $linear_args vbp 0.9V] low 0 high 1.8
} -returnCodes error -errorCode CHIMATCH -result {solve: vbp is not a number (0.9V)}

test dcpoint-solve-13 {an unknown argument fails} -body {
    chimatch::dcpoint::solve $linear $sizes {*}$linear_args low 0 high 1.8 vsg4 0.6
} -returnCodes error -errorCode CHIMATCH -match glob -result {solve: unknown argument vsg4 *}

test dcpoint-solve-14 {an odd argument list fails} -body {
    chimatch::dcpoint::solve $linear $sizes {*}$linear_args low 0 high
} -returnCodes error -errorCode CHIMATCH -result {solve: arguments must come as name value pairs}

# halving in either sense
test dcpoint-bisect-1 {a rising and a falling function give the same root} -body {
    proc rising {v} {expr {$v - 0.3}}
    proc falling {v} {expr {0.3 - $v}}
    list [close_to [chimatch::dcpoint::bisect rising 0.0 1.0 v] 0.3 1e-9] \
        [close_to [chimatch::dcpoint::bisect falling 0.0 1.0 v] 0.3 1e-9]
} -result {1 1}

test dcpoint-bisect-2 {a root outside the search fails} -body {
    chimatch::dcpoint::bisect rising 0.31 1.0 v
} -returnCodes error -errorCode CHIMATCH -result {dcpoint: no solution for v is bracketed between 0.31 and 1 V (0.01 and 0.7 A)}

# the block's .op against the table solution
set built [catch {
    set tables [scratch dcpoint_tables]
    chimatch::tables::build -jobs 2 -corners {tt_27 ss_80} \
        -config [file join $cases dcpoint_devices.tcl] -folder $tables
    set netlist [exec sh xschem/netlist.sh [scratch dcpoint_netlist]]
    set design [chimatch::sizes::load]
} message]
if {$built} {
    puts "dcpoint setup failed: $message"
}

test dcpoint-setup-1 {the tables and the block netlist are built} -body {
    set built
} -result 0

# the table holds one nf=1 finger, scaled by the finger count, and must stay within
# the 10 % of the prediction rows; the bias is the block's, from chimatch op at tt_27
foreach {device flavour length width fingers vgs vds} {
    M4 pfet_01v8 0.15 180 36 0.878 1.111
    M3 nfet_01v8_lvt 0.35 120 24 0.684 0.683
} {
    test dcpoint-fingers-$device "$device as $fingers table fingers is within 10 % of the drawn device at tt_27" -body {
        set kit [chimatch::require_kit sky130A]
        set sign [expr {[string match p* $flavour] ? -1 : 1}]
        set deck [list "* $device drawn in fingers against the table's single finger" \
            ".lib $kit/libs.tech/combined/sky130.lib.spice tt" ".temp 27" \
            "vg g 0 [expr {$sign * $vgs}]" "vd d 0 [expr {$sign * $vds}]" \
            "x1 d g 0 0 sky130_fd_pr__$flavour w=$width l=$length nf=$fingers" \
            ".control" "op" "let drawn = abs(@m.x1.msky130_fd_pr__$flavour\[id\])" "print drawn" ".endc" ".end"]
        set run [scratch dcpoint_fingers_$device]
        set handle [open [file join $run deck.sp] w]
        puts $handle [join $deck \n]
        close $handle
        set here [pwd]
        cd $run
        set output [exec ngspice -b deck.sp 2>@1]
        cd $here
        if {![regexp {(?n)^drawn = (\S+)$} $output -> drawn]} {
            error "the finger run printed no current"
        }
        set table [chimatch::lookup::load tt_27 $tables]
        set scaled [expr {$width / [chimatch::lookup::width $table $flavour]
            * [chimatch::lookup::value $table $flavour $length 0.0 $vds $vgs id]}]
        set error [expr {$scaled / $drawn - 1}]
        puts [format "%s: %d table fingers %.4g A, drawn device %.4g A, %+.1f %%" $device $fingers $scaled $drawn [expr {100 * $error}]]
        expr {abs($error) <= 0.10 ? "ok" : [format "%+.1f %%" [expr {100 * $error}]]}
    } -result ok
}

# tolerances: 10 % on currents, 20 mV on V(d3); the tables hold one 5 um finger at
# a 25 mV and 100 mV grid, while the block's devices have many fingers and M7 to M11 have 2 um ones
foreach corner {tt_27 ss_80} {
    test dcpoint-op-$corner "the table solution at $corner agrees with the block's .op" -body {
        set op [dict get [chimatch::sim::run [file join $cases dcpoint_op.sp] $netlist $corner \
            [scratch dcpoint_op_$corner]] figures]
        set table [chimatch::lookup::load $corner $tables]
        set vdd [dict get [chimatch::sim::corner $corner] vdd]
        set point [chimatch::dcpoint::solve $table $design vdd $vdd vbp [dict get $op vbp] \
            r5 [dict get $op r5] r6 [dict get $op r6] vout [dict get $op vout] low 0 high $vdd]
        set misses {}
        foreach name {i3 i4 i9 i5} {
            set error [expr {[dict get $point $name] / [dict get $op $name] - 1}]
            puts [format "%s %s: table %.4g A, .op %.4g A, %+.1f %%" $corner $name \
                [dict get $point $name] [dict get $op $name] [expr {100 * $error}]]
            if {abs($error) > 0.10} {lappend misses $name}
        }
        foreach name {vd3 vx vy} {
            set error [expr {[dict get $point $name] - [dict get $op $name]}]
            puts [format "%s %s: table %.4f V, .op %.4f V, %+.1f mV" $corner $name \
                [dict get $point $name] [dict get $op $name] [expr {1000 * $error}]]
        }
        if {abs([dict get $point vd3] - [dict get $op vd3]) > 0.020} {lappend misses vd3}
        set misses
    } -result {}

    test dcpoint-port-op-$corner "the port current at the .op's V(d3) at $corner agrees within 10 %" -body {
        set op [dict get [chimatch::sim::run [file join $cases dcpoint_op.sp] $netlist $corner \
            [scratch dcpoint_port_$corner]] figures]
        set table [chimatch::lookup::load $corner $tables]
        set port [chimatch::dcpoint::port $table $design vdd [dict get [chimatch::sim::corner $corner] vdd] \
            vd3 [dict get $op vd3] r5 [dict get $op r5] r6 [dict get $op r6]]
        set error [expr {[dict get $port i9] / [dict get $op i9] - 1}]
        puts [format "%s i9 at the .op's V(d3): table %.4g A, .op %.4g A, %+.1f %%" $corner \
            [dict get $port i9] [dict get $op i9] [expr {100 * $error}]]
        expr {abs($error) <= 0.10}
    } -result 1
}

cleanupTests
