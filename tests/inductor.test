source [file join [file dirname [file normalize [info script]]] common.tcl]
package require math::optimize

proc close_to {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# values of the loop; the loop gain then is gm8 gm10 Ry gm9/(1 + (gm9 + gmb9 + gds9) R5)
set loop {gm7 4e-4 gds7 6e-5 gds8 2e-5 gm8 1e-3 gm9 4e-3 gmb9 5e-4 gds9 2.5e-4 r5 400
    gm10 8e-4 gds10 1e-4 r6 1500 gm11 1.6e-3 gds11 1e-4}

proc expected_gain {} {
    set load [expr {1 / (1 / (1500 + 1 / 1.7e-3) + 1e-4)}]
    set drive [expr {4e-3 / (1 + 4.75e-3 * 400)}]
    expr {1e-3 * 8e-4 * $load * $drive}
}

# total capacitance at x
test inductor-total-1 {C_T is Cx + Cgs7 + Cgs10} -body {
    close_to [chimatch::inductor::total_capacitance cx 9e-15 cgs7 3e-15 cgs10 6e-15] 18e-15
} -result 1

test inductor-total-2 {a negative Cgs10 fails} -body {
    chimatch::inductor::total_capacitance cx 9e-15 cgs7 3e-15 cgs10 -1e-21
} -returnCodes error -errorCode CHIMATCH -result {total_capacitance: cgs10 must not be negative (-1e-21)}

test inductor-total-3 {a zero Cx leaves the gates} -body {
    close_to [chimatch::inductor::total_capacitance cx 0 cgs7 3e-15 cgs10 6e-15] 9e-15
} -result 1

test inductor-total-4 {a missing Cgs7 fails} -body {
    chimatch::inductor::total_capacitance cx 9e-15 cgs10 6e-15
} -returnCodes error -errorCode CHIMATCH -result {total_capacitance: cgs7 is missing}

test inductor-total-5 {a Cx that is not a number fails} -body {
    chimatch::inductor::total_capacitance cx 9fF cgs7 3e-15 cgs10 6e-15
} -returnCodes error -errorCode CHIMATCH -result {total_capacitance: cx is not a number (9fF)}

test inductor-total-6 {an odd argument list fails} -body {
    chimatch::inductor::total_capacitance cx 9e-15 cgs7
} -returnCodes error -errorCode CHIMATCH -result {total_capacitance: arguments must come as name value pairs}

test inductor-total-7 {an unknown argument fails} -body {
    chimatch::inductor::total_capacitance cx 9e-15 cgs7 3e-15 cgs10 6e-15 cgs9 1e-15
} -returnCodes error -errorCode CHIMATCH -match glob -result {total_capacitance: unknown argument cgs9 *}

# capacitance at y
set node_y {cgs9 12e-15 cgb9 3e-15 cgd9 4e-15 gm9 4e-3 gmb9 5e-4 gds9 2.5e-4 r5 400
    cdb10 1e-15 cgd10 0.5e-15}

test inductor-node-y-1 {Cgs9 counts with the share of vy across it} -body {
    set share [expr {(1 + 7.5e-4 * 400) / (1 + 4.75e-3 * 400)}]
    close_to [chimatch::inductor::node_y_capacitance {*}$node_y] [expr {12e-15 * $share + 8.5e-15}]
} -result 1

test inductor-node-y-2 {a zero R5 counts Cgs9 in full} -body {
    close_to [chimatch::inductor::node_y_capacitance {*}[dict replace $node_y r5 0]] 20.5e-15
} -result 1

test inductor-node-y-3 {a negative R5 fails} -body {
    chimatch::inductor::node_y_capacitance {*}[dict replace $node_y r5 -1e-9]
} -returnCodes error -errorCode CHIMATCH -result {node_y_capacitance: r5 must not be negative (-1e-9)}

test inductor-node-y-4 {a negative Cgd9 fails} -body {
    chimatch::inductor::node_y_capacitance {*}[dict replace $node_y cgd9 -1e-21]
} -returnCodes error -errorCode CHIMATCH -result {node_y_capacitance: cgd9 must not be negative (-1e-21)}

test inductor-node-y-5 {a missing Cdb10 fails} -body {
    chimatch::inductor::node_y_capacitance {*}[dict remove $node_y cdb10]
} -returnCodes error -errorCode CHIMATCH -result {node_y_capacitance: cdb10 is missing}

test inductor-node-y-6 {a gm9 that is not a number fails} -body {
    chimatch::inductor::node_y_capacitance {*}[dict replace $node_y gm9 {}]
} -returnCodes error -errorCode CHIMATCH -result {node_y_capacitance: gm9 is not a number ()}

# series resistance
test inductor-rs-1 {Rs is (gm7 + gds7 + gds8) over the loop gain} -body {
    close_to [chimatch::inductor::series_resistance {*}$loop] [expr {4.8e-4 / [expected_gain]}]
} -result 1

test inductor-rs-2 {without gds and gmb9 it is the reference paper's Rs, with R5} -body {
    set values [dict replace $loop gds7 0 gds8 0 gmb9 0 gds9 0 gds10 0 gds11 0]
    set expected [expr {4e-4 * 1.6e-3 * (1 + 4e-3 * 400) / (1e-3 * 4e-3 * 8e-4 * (1 + 1.6e-3 * 1500))}]
    close_to [chimatch::inductor::series_resistance {*}$values] $expected
} -result 1

test inductor-rs-3 {a zero gm8 fails} -body {
    chimatch::inductor::series_resistance {*}[dict replace $loop gm8 0]
} -returnCodes error -errorCode CHIMATCH -result {series_resistance: gm8 must be positive (0)}

test inductor-rs-4 {a tiny gm8 still gives a resistance} -body {
    close_to [chimatch::inductor::series_resistance {*}[dict replace $loop gm8 1e-15]] \
        [expr {4.8e-4 * 1e-3 / (1e-15 * [expected_gain])}]
} -result 1

test inductor-rs-5 {a zero gm9, gm10 or gm11 fails} -body {
    lmap name {gm9 gm10 gm11} {
        catch {chimatch::inductor::series_resistance {*}[dict replace $loop $name 0]} message
        set message
    }
} -result {{series_resistance: gm9 must be positive (0)} {series_resistance: gm10 must be positive (0)} {series_resistance: gm11 must be positive (0)}}

test inductor-rs-6 {a zero gm7 fails} -body {
    chimatch::inductor::series_resistance {*}[dict replace $loop gm7 0]
} -returnCodes error -errorCode CHIMATCH -result {series_resistance: gm7 must be positive (0)}

test inductor-rs-7 {a negative gds10 fails} -body {
    chimatch::inductor::series_resistance {*}[dict replace $loop gds10 -1e-12]
} -returnCodes error -errorCode CHIMATCH -result {series_resistance: gds10 must not be negative (-1e-12)}

test inductor-rs-8 {zero R5 and R6 leave M9 undegenerated and the diode alone at y} -body {
    set values [dict replace $loop r5 0 r6 0]
    set load [expr {1 / (1.7e-3 + 1e-4)}]
    close_to [chimatch::inductor::series_resistance {*}$values] [expr {4.8e-4 / (1e-3 * 8e-4 * $load * 4e-3)}]
} -result 1

test inductor-rs-9 {a negative R6 fails} -body {
    chimatch::inductor::series_resistance {*}[dict replace $loop r6 -1e-9]
} -returnCodes error -errorCode CHIMATCH -result {series_resistance: r6 must not be negative (-1e-9)}

test inductor-rs-10 {a missing gds11 fails} -body {
    chimatch::inductor::series_resistance {*}[dict remove $loop gds11]
} -returnCodes error -errorCode CHIMATCH -result {series_resistance: gds11 is missing}

test inductor-rs-11 {a gds7 that is not a number fails} -body {
    chimatch::inductor::series_resistance {*}[dict replace $loop gds7 low]
} -returnCodes error -errorCode CHIMATCH -result {series_resistance: gds7 is not a number (low)}

test inductor-rs-12 {an infinite R5 fails} -body {
    chimatch::inductor::series_resistance {*}[dict replace $loop r5 Inf]
} -returnCodes error -errorCode CHIMATCH -result {series_resistance: r5 is not a finite number (Inf)}

# series inductance
set inductance [dict merge $loop {ct 20e-15 cy 15e-15}]

test inductor-ls-1 {Ls is (C_T + (gm7 + gds7 + gds8) Cy Ry) over the loop gain} -body {
    set load [expr {1 / (1 / (1500 + 1 / 1.7e-3) + 1e-4)}]
    close_to [chimatch::inductor::series_inductance {*}$inductance] \
        [expr {(20e-15 + 4.8e-4 * 15e-15 * $load) / [expected_gain]}]
} -result 1

test inductor-ls-2 {with Cy and the gds terms at zero it is the reference paper's Ls} -body {
    set values [dict replace $inductance cy 0 gds7 0 gds8 0 gmb9 0 gds9 0 gds10 0 gds11 0]
    set expected [expr {1.6e-3 * (1 + 4e-3 * 400) * 20e-15 / (1e-3 * 4e-3 * 8e-4 * (1 + 1.6e-3 * 1500))}]
    close_to [chimatch::inductor::series_inductance {*}$values] $expected
} -result 1

test inductor-ls-3 {Ls over Rs is the sum of the time constants at x and y} -body {
    set load [expr {1 / (1 / (1500 + 1 / 1.7e-3) + 1e-4)}]
    set ratio [expr {[chimatch::inductor::series_inductance {*}$inductance]
        / [chimatch::inductor::series_resistance {*}$loop]}]
    close_to $ratio [expr {20e-15 / 4.8e-4 + 15e-15 * $load}]
} -result 1

test inductor-ls-4 {a negative C_T fails} -body {
    chimatch::inductor::series_inductance {*}[dict replace $inductance ct -1e-21]
} -returnCodes error -errorCode CHIMATCH -result {series_inductance: ct must not be negative (-1e-21)}

test inductor-ls-5 {a zero C_T leaves the pole at y} -body {
    set load [expr {1 / (1 / (1500 + 1 / 1.7e-3) + 1e-4)}]
    close_to [chimatch::inductor::series_inductance {*}[dict replace $inductance ct 0]] \
        [expr {4.8e-4 * 15e-15 * $load / [expected_gain]}]
} -result 1

test inductor-ls-6 {a zero gm10 fails} -body {
    chimatch::inductor::series_inductance {*}[dict replace $inductance gm10 0]
} -returnCodes error -errorCode CHIMATCH -result {series_inductance: gm10 must be positive (0)}

test inductor-ls-7 {a missing Cy fails} -body {
    chimatch::inductor::series_inductance {*}[dict remove $inductance cy]
} -returnCodes error -errorCode CHIMATCH -result {series_inductance: cy is missing}

test inductor-ls-8 {a C_T that is not a number fails} -body {
    chimatch::inductor::series_inductance {*}[dict replace $inductance ct 20f]
} -returnCodes error -errorCode CHIMATCH -result {series_inductance: ct is not a number (20f)}

# parallel resistance
test inductor-rp-1 {Rp is ro9 (1 + (gm9 + gmb9) R5) + R5} -body {
    close_to [chimatch::inductor::parallel_resistance gm9 4e-3 gmb9 5e-4 gds9 2.5e-4 r5 400] \
        [expr {4000 * (1 + 4.5e-3 * 400) + 400}]
} -result 1

test inductor-rp-2 {a zero gds9 fails, since Rp is then unbounded} -body {
    chimatch::inductor::parallel_resistance gm9 4e-3 gmb9 5e-4 gds9 0 r5 400
} -returnCodes error -errorCode CHIMATCH -result {parallel_resistance: gds9 must be positive (0)}

test inductor-rp-3 {a tiny gds9 still gives a resistance} -body {
    close_to [chimatch::inductor::parallel_resistance gm9 4e-3 gmb9 5e-4 gds9 1e-15 r5 400] \
        [expr {1e15 * 2.8 + 400}]
} -result 1

test inductor-rp-4 {a zero R5 leaves ro9} -body {
    close_to [chimatch::inductor::parallel_resistance gm9 4e-3 gmb9 5e-4 gds9 2.5e-4 r5 0] 4000
} -result 1

test inductor-rp-5 {a negative gmb9 fails} -body {
    chimatch::inductor::parallel_resistance gm9 4e-3 gmb9 -1e-12 gds9 2.5e-4 r5 400
} -returnCodes error -errorCode CHIMATCH -result {parallel_resistance: gmb9 must not be negative (-1e-12)}

test inductor-rp-6 {a missing R5 fails} -body {
    chimatch::inductor::parallel_resistance gm9 4e-3 gmb9 5e-4 gds9 2.5e-4
} -returnCodes error -errorCode CHIMATCH -result {parallel_resistance: r5 is missing}

test inductor-rp-7 {a gds9 that is not a number fails} -body {
    chimatch::inductor::parallel_resistance gm9 4e-3 gmb9 5e-4 gds9 NaN r5 400
} -returnCodes error -errorCode CHIMATCH -result {parallel_resistance: gds9 is not a finite number (NaN)}

# parallel capacitance
set parallel {cgs8 12e-15 cgd8 2e-15 gm8 1e-3 gm7 4e-4 gds7 6e-5 gds8 2e-5 cd9 2.5e-15}

test inductor-cp-1 {Cp is Cgs8 + (1 + gm8/(gm7 + gds7 + gds8)) Cgd8 + Cd9} -body {
    close_to [chimatch::inductor::parallel_capacitance {*}$parallel] \
        [expr {12e-15 + (1 + 1e-3 / 4.8e-4) * 2e-15 + 2.5e-15}]
} -result 1

test inductor-cp-2 {without gds and Cd9 it is the reference paper's Cp} -body {
    set values [dict replace $parallel gds7 0 gds8 0 cd9 0]
    close_to [chimatch::inductor::parallel_capacitance {*}$values] [expr {12e-15 + 3.5 * 2e-15}]
} -result 1

test inductor-cp-3 {a zero gm7 fails} -body {
    chimatch::inductor::parallel_capacitance {*}[dict replace $parallel gm7 0]
} -returnCodes error -errorCode CHIMATCH -result {parallel_capacitance: gm7 must be positive (0)}

test inductor-cp-4 {a tiny gm7 with no gds makes the Miller term large} -body {
    set values [dict replace $parallel gm7 1e-12 gds7 0 gds8 0]
    close_to [chimatch::inductor::parallel_capacitance {*}$values] [expr {12e-15 + (1 + 1e9) * 2e-15 + 2.5e-15}]
} -result 1

test inductor-cp-5 {a zero gm8 leaves Cgd8 unmultiplied} -body {
    close_to [chimatch::inductor::parallel_capacitance {*}[dict replace $parallel gm8 0]] 16.5e-15
} -result 1

test inductor-cp-6 {a negative Cgd8 fails} -body {
    chimatch::inductor::parallel_capacitance {*}[dict replace $parallel cgd8 -1e-21]
} -returnCodes error -errorCode CHIMATCH -result {parallel_capacitance: cgd8 must not be negative (-1e-21)}

test inductor-cp-7 {a missing Cgs8 fails} -body {
    chimatch::inductor::parallel_capacitance {*}[dict remove $parallel cgs8]
} -returnCodes error -errorCode CHIMATCH -result {parallel_capacitance: cgs8 is missing}

test inductor-cp-8 {a gm8 that is not a number fails} -body {
    chimatch::inductor::parallel_capacitance {*}[dict replace $parallel gm8 1mS]
} -returnCodes error -errorCode CHIMATCH -result {parallel_capacitance: gm8 is not a number (1mS)}

# resonance and quality factor
test inductor-omega-1 {omega0 is 1/sqrt(Ls Cp)} -body {
    close_to [chimatch::inductor::resonance_omega ls 25e-9 cp 16e-15] [expr {1 / sqrt(4e-22)}]
} -result 1

test inductor-omega-2 {a zero Cp fails} -body {
    chimatch::inductor::resonance_omega ls 25e-9 cp 0
} -returnCodes error -errorCode CHIMATCH -result {resonance_omega: cp must be positive (0)}

test inductor-omega-3 {a tiny Ls still gives omega0} -body {
    close_to [chimatch::inductor::resonance_omega ls 1e-30 cp 16e-15] [expr {1 / sqrt(16e-45)}]
} -result 1

test inductor-omega-4 {a missing Ls fails} -body {
    chimatch::inductor::resonance_omega cp 16e-15
} -returnCodes error -errorCode CHIMATCH -result {resonance_omega: ls is missing}

test inductor-omega-5 {a Cp that is not a number fails} -body {
    chimatch::inductor::resonance_omega ls 25e-9 cp x
} -returnCodes error -errorCode CHIMATCH -result {resonance_omega: cp is not a number (x)}

test inductor-q-1 {Q is omega0 Ls / Rs} -body {
    close_to [chimatch::inductor::quality_factor ls 25e-9 rs 250 cp 16e-15] [expr {5e10 * 25e-9 / 250}]
} -result 1

test inductor-q-2 {in the reference paper's terms Q is sqrt(C_T K / Cp)/gm7} -body {
    set ls [expr {20e-15 / 2e-6}]
    set rs [expr {4e-4 / 2e-6}]
    close_to [chimatch::inductor::quality_factor ls $ls rs $rs cp 16e-15] [expr {sqrt(20e-15 * 2e-6 / 16e-15) / 4e-4}]
} -result 1

test inductor-q-3 {a zero Rs fails} -body {
    chimatch::inductor::quality_factor ls 25e-9 rs 0 cp 16e-15
} -returnCodes error -errorCode CHIMATCH -result {quality_factor: rs must be positive (0)}

test inductor-q-4 {a tiny Rs gives a large Q} -body {
    close_to [chimatch::inductor::quality_factor ls 25e-9 rs 1e-9 cp 16e-15] [expr {1250 / 1e-9}]
} -result 1

test inductor-q-5 {a negative Ls fails} -body {
    chimatch::inductor::quality_factor ls -25e-9 rs 250 cp 16e-15
} -returnCodes error -errorCode CHIMATCH -result {quality_factor: ls must be positive (-25e-9)}

test inductor-q-6 {a missing Cp fails} -body {
    chimatch::inductor::quality_factor ls 25e-9 rs 250
} -returnCodes error -errorCode CHIMATCH -result {quality_factor: cp is missing}

# port impedance; omega is 1e9 rad/s
set port [list frequency [expr {1e9 / (2 * acos(-1))}] ls 25e-9 rs 250 rp 1e4 cp 16e-15]

test inductor-z-1 {(Rs + j omega Ls) beside Rp and Cp} -body {
    lassign [chimatch::inductor::port_impedance {*}$port] re im
    # 1/(250 + 25j) = (250 - 25j)/63125
    set conductance [expr {250 / 63125.0 + 1e-4}]
    set susceptance [expr {-25 / 63125.0 + 16e-6}]
    set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
    list [close_to $re [expr {$conductance / $magnitude}]] [close_to $im [expr {-$susceptance / $magnitude}]]
} -result {1 1}

test inductor-z-2 {at zero frequency Z is Rs beside Rp} -body {
    lassign [chimatch::inductor::port_impedance {*}[dict replace $port frequency 0]] re im
    list [close_to $re [expr {250 * 1e4 / 10250.0}]] [expr {$im == 0}]
} -result {1 1}

test inductor-z-3 {a negative frequency fails} -body {
    chimatch::inductor::port_impedance {*}[dict replace $port frequency -1e-9]
} -returnCodes error -errorCode CHIMATCH -result {port_impedance: frequency must not be negative (-1e-9)}

test inductor-z-4 {a zero Rs at zero frequency is a short} -body {
    chimatch::inductor::port_impedance {*}[dict replace $port frequency 0 rs 0]
} -result {0.0 0.0}

test inductor-z-5 {a tiny Rs at zero frequency is nearly a short} -body {
    lassign [chimatch::inductor::port_impedance {*}[dict replace $port frequency 0 rs 1e-9]] re im
    list [close_to $re 1e-9 1e-6] [expr {$im == 0}]
} -result {1 1}

test inductor-z-6 {a zero Rp fails} -body {
    chimatch::inductor::port_impedance {*}[dict replace $port rp 0]
} -returnCodes error -errorCode CHIMATCH -result {port_impedance: rp must be positive (0)}

test inductor-z-7 {a negative Cp fails} -body {
    chimatch::inductor::port_impedance {*}[dict replace $port cp -1e-21]
} -returnCodes error -errorCode CHIMATCH -result {port_impedance: cp must not be negative (-1e-21)}

test inductor-z-8 {a missing frequency fails} -body {
    chimatch::inductor::port_impedance {*}[dict remove $port frequency]
} -returnCodes error -errorCode CHIMATCH -result {port_impedance: frequency is missing}

test inductor-z-9 {an Ls that is not a number fails} -body {
    chimatch::inductor::port_impedance {*}[dict replace $port ls 25nH]
} -returnCodes error -errorCode CHIMATCH -result {port_impedance: ls is not a number (25nH)}

# one-port case: the cell alone at tt_27, its port held at the d3 level of the block
proc one_port_run {} {
    if {[info exists ::one_port]} {
        return $::one_port
    }
    set folder [scratch inductor-one-port]
    set netlist [exec sh xschem/netlist.sh [file join $folder netlist]]
    set result [chimatch::sim::run [file join $::cases inductor_one_port.sp] $netlist tt_27 \
        [file join $folder run]]
    set table [file join $folder run impedance.txt]
    if {![file readable $table]} {
        error "the one-port case wrote no $table"
    }
    set points {}
    foreach line [split [string trim [read_file $table]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || [lindex $words 0] != [lindex $words 2]
                || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 3]]} {
            error "line of $table not understood: $line"
        }
        lappend points [list [lindex $words 0] [lindex $words 1] [lindex $words 3]]
    }
    if {[llength $points] < 55} {
        error "$table holds [llength $points] points, 55 or more expected"
    }
    set ::one_port [dict create figures [dict get $result figures] points $points]
    return $::one_port
}

# device values from the .op, with the kit's sign convention Cxy = -cxy; the
# gates of M7, M8 and M10 take their gate-body charge, since body and source share a node
proc one_port_values {} {
    set figures [dict get [one_port_run] figures]
    foreach name [dict keys $figures] {
        set $name [dict get $figures $name]
    }
    set r5 [expr {$v_s9 / $m9_id}]
    set r6 [expr {($v_y - $v_z) / $m11_id}]
    set loop [list gm7 $m7_gm gds7 $m7_gds gds8 $m8_gds gm8 $m8_gm \
        gm9 $m9_gm gmb9 $m9_gmbs gds9 $m9_gds r5 $r5 \
        gm10 $m10_gm gds10 $m10_gds r6 $r6 gm11 $m11_gm gds11 $m11_gds]
    set ct [chimatch::inductor::total_capacitance cx $cx \
        cgs7 [expr {-$m7_cgs + $m7_cgso - $m7_cgb}] cgs10 [expr {-$m10_cgs + $m10_cgso - $m10_cgb}]]
    set cy [chimatch::inductor::node_y_capacitance cgs9 [expr {-$m9_cgs + $m9_cgso}] cgb9 [expr {-$m9_cgb}] \
        cgd9 [expr {-$m9_cgd + $m9_cgdo}] gm9 $m9_gm gmb9 $m9_gmbs gds9 $m9_gds r5 $r5 \
        cdb10 [expr {-$m10_cdb + $m10_capbd}] cgd10 [expr {-$m10_cgd + $m10_cgdo}]]
    set ls [chimatch::inductor::series_inductance ct $ct cy $cy {*}$loop]
    set rs [chimatch::inductor::series_resistance {*}$loop]
    set rp [chimatch::inductor::parallel_resistance gm9 $m9_gm gmb9 $m9_gmbs gds9 $m9_gds r5 $r5]
    set cp [chimatch::inductor::parallel_capacitance cgs8 [expr {-$m8_cgs + $m8_cgso - $m8_cgb}] \
        cgd8 [expr {-$m8_cgd + $m8_cgdo}] gm8 $m8_gm gm7 $m7_gm gds7 $m7_gds gds8 $m8_gds \
        cd9 [expr {-$m9_cdb + $m9_capbd}]]
    return [dict create ls $ls rs $rs rp $rp cp $cp ct $ct cy $cy r5 $r5 r6 $r6 \
        port_current $port_current loop $loop]
}

# relative complex error of the model against the simulation, as a mean square
proc fit_cost {points lnls lnrs lnrp lncp} {
    set sum 0.0
    foreach point $points {
        lassign $point frequency re im
        lassign [chimatch::inductor::port_impedance frequency $frequency ls [expr {exp($lnls)}] \
            rs [expr {exp($lnrs)}] rp [expr {exp($lnrp)}] cp [expr {exp($lncp)}]] model_re model_im
        set sum [expr {$sum + (($model_re - $re) ** 2 + ($model_im - $im) ** 2) / ($re ** 2 + $im ** 2)}]
    }
    return [expr {$sum / [llength $points]}]
}

# Nelder-Mead on the logarithms over 10 MHz to 1.2 GHz, restarted three times
# from its own result. Above the band the cell's port has a falling and then
# negative real part that no passive Ls, Rs, Rp, Cp circuit can follow, so a
# fit up to 6 GHz would trade the band for a region the model cannot describe.
proc one_port_fit {} {
    if {[info exists ::one_port_fit]} {
        return $::one_port_fit
    }
    set band {}
    foreach point [dict get [one_port_run] points] {
        if {[lindex $point 0] <= 1.2e9 * 1.000001} {
            lappend band $point
        }
    }
    lassign [lindex $band 0] frequency re im
    set ls [expr {$im / (2 * acos(-1) * $frequency)}]
    set start [list [expr {log($ls)}] [expr {log($re)}] [expr {log(30 * $re)}] \
        [expr {log(1 / ((2 * acos(-1) * 6e9) ** 2 * $ls))}]]
    for {set round 0} {$round < 4} {incr round} {
        set result [math::optimize::nelderMead [list fit_cost $band] $start \
            -scale {0.5 0.5 0.5 0.5} -ftol 1e-12 -maxiter 4000]
        set start [dict get $result x]
    }
    lassign [lmap value $start {expr {exp($value)}}] ls rs rp cp
    set worst 0.0
    foreach point $band {
        lassign $point frequency re im
        lassign [chimatch::inductor::port_impedance frequency $frequency ls $ls rs $rs rp $rp cp $cp] model_re model_im
        set worst [expr {max($worst, hypot($model_re - $re, $model_im - $im) / hypot($re, $im))}]
    }
    set ::one_port_fit [dict create ls $ls rs $rs rp $rp cp $cp status [dict get $result status] \
        worst $worst points [llength $band]]
    return $::one_port_fit
}

proc one_port_report {} {
    if {[info exists ::one_port_reported]} {
        return
    }
    set ::one_port_reported 1
    set predicted [one_port_values]
    set fitted [one_port_fit]
    set negative none
    foreach point [dict get [one_port_run] points] {
        if {[lindex $point 1] < 0} {
            set negative [format "%.2f GHz" [expr {[lindex $point 0] / 1e9}]]
            break
        }
    }
    puts [format "inductor case at tt_27: port draws %.3f mA at 0.68 V, R5 %.1f ohm, R6 %.1f ohm, C_T %.2f fF, Cy %.2f fF" \
        [expr {[dict get $predicted port_current] * 1e3}] [dict get $predicted r5] [dict get $predicted r6] \
        [expr {[dict get $predicted ct] * 1e15}] [expr {[dict get $predicted cy] * 1e15}]]
    puts [format "inductor case at tt_27: fit over %d points to 1.2 GHz, %s, worst error %.2f %%; first negative Re Z at %s" \
        [dict get $fitted points] [dict get $fitted status] [expr {[dict get $fitted worst] * 100}] $negative]
    set paper [dict create gds7 0 gds8 0 gmb9 0 gds9 0 gds10 0 gds11 0]
    set loop [dict merge [dict get $predicted loop] $paper]
    dict set predicted worst 0.0
    foreach point [dict get [one_port_run] points] {
        lassign $point frequency re im
        if {$frequency > 1.2e9 * 1.000001} {
            break
        }
        lassign [chimatch::inductor::port_impedance frequency $frequency {*}[dict filter $predicted key ls rs rp cp]] model_re model_im
        dict set predicted worst [expr {max([dict get $predicted worst], hypot($model_re - $re, $model_im - $im) / hypot($re, $im))}]
    }
    puts [format "inductor case at tt_27: predicted model within %.1f %% of the simulation to 1.2 GHz; reference paper's form (no gds, gmb9 or Cy): Ls %.3g nH, Rs %.4g ohm" \
        [expr {[dict get $predicted worst] * 100}] \
        [expr {[chimatch::inductor::series_inductance ct [dict get $predicted ct] cy 0 {*}$loop] * 1e9}] \
        [chimatch::inductor::series_resistance {*}$loop]]
    foreach {label values} [list fitted $fitted predicted $predicted] {
        dict with values {}
        puts [format "inductor case at tt_27, %s: Ls %.3g nH, Rs %.4g ohm, Rp %.4g ohm, Cp %.4g fF, w0 %.4g Grad/s, Q %.3g" \
            $label [expr {$ls * 1e9}] $rs $rp [expr {$cp * 1e15}] \
            [expr {[chimatch::inductor::resonance_omega ls $ls cp $cp] / 1e9}] \
            [chimatch::inductor::quality_factor ls $ls rs $rs cp $cp]]
    }
}

# tolerances: Ls and Rs 15 %, Rp and Cp 25 %, w0 20 % and Q 30 % (from those
# of Ls, Rs and Cp); the equations are first order in the poles at x and y
proc one_port_compare {name tolerance} {
    one_port_report
    set predicted [one_port_values]
    set fitted [one_port_fit]
    foreach values {predicted fitted} {
        set ls [dict get [set $values] ls]
        set rs [dict get [set $values] rs]
        set cp [dict get [set $values] cp]
        dict set $values w0 [chimatch::inductor::resonance_omega ls $ls cp $cp]
        dict set $values q [chimatch::inductor::quality_factor ls $ls rs $rs cp $cp]
    }
    set ratio [expr {[dict get $predicted $name] / [dict get $fitted $name]}]
    expr {abs($ratio - 1) <= $tolerance}
}

test inductor-case-1 {the fit settled (Nelder-Mead status ok)} -body {
    one_port_report
    dict get [one_port_fit] status
} -result ok

test inductor-case-2 {the fitted model is within 5 % of the simulation from 10 MHz to 1.2 GHz} -body {
    expr {[dict get [one_port_fit] worst] <= 0.05}
} -result 1

test inductor-case-3 {predicted Ls within 15 % of the fit} -body {
    one_port_compare ls 0.15
} -result 1

test inductor-case-4 {predicted Rs within 15 % of the fit} -body {
    one_port_compare rs 0.15
} -result 1

test inductor-case-5 {predicted Rp within 25 % of the fit} -body {
    one_port_compare rp 0.25
} -result 1

test inductor-case-6 {predicted Cp within 25 % of the fit} -body {
    one_port_compare cp 0.25
} -result 1

test inductor-case-7 {predicted w0 within 20 % of the fit} -body {
    one_port_compare w0 0.20
} -result 1

test inductor-case-8 {predicted Q within 30 % of the fit} -body {
    one_port_compare q 0.30
} -result 1

cleanupTests
