source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1e-30, abs($expected))}]
}

set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]

# matched (gin Rs = 1), paths equal, source and circuit at 290 K
set matched {rs 50 gin 0.02 delta {0 0} temperature 290}
# CG stage with a transconductance of 16 mS: 5 mS * (1 + 2) + 1 mS
set stage {gm1 2e-3 r1 1000 gds1 0 gm2 5e-3 gmb2 1e-3 gds2 0}

# CS pair

test noisefactor-pair-1 {matched and cancelled: gamma-weighted gm over (gm3 + gm4)^2 Rs} -body {
    set term [chimatch::noisefactor::cs_pair gamma3 1.0 gm3 0.015 gamma4 1.2 gm4 0.013 {*}$matched]
    near $term [expr {(0.015 + 1.2 * 0.013) / (0.028 ** 2 * 50)}]
} -result 1

test noisefactor-pair-2 {mismatch, input conductance and temperature} -body {
    set term [chimatch::noisefactor::cs_pair gamma3 1.0 gm3 0.015 gamma4 1.0 gm4 0.013 \
        rs 50 gin 0.01 delta {0.1 0.2} temperature 300]
    near $term [expr {1.5 ** 2 / 4 * (1.1 ** 2 + 0.2 ** 2) * 300 / 290.0 / (0.028 * 50)}]
} -result 1

test noisefactor-pair-3 {a pair without transconductance fails} -body {
    chimatch::noisefactor::cs_pair gamma3 1.0 gm3 0 gamma4 1.0 gm4 0 {*}$matched
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gm3 + gm4 must be greater than zero*}

test noisefactor-pair-4 {one device of the pair is enough} -body {
    set term [chimatch::noisefactor::cs_pair gamma3 1.0 gm3 0 gamma4 1.0 gm4 1e-3 {*}$matched]
    near $term [expr {1.0 / (1e-3 * 50)}]
} -result 1

test noisefactor-pair-5 {a negative gamma fails} -body {
    chimatch::noisefactor::cs_pair gamma3 -0.1 gm3 0.015 gamma4 1.0 gm4 0.013 {*}$matched
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gamma3 must not be negative*}

test noisefactor-pair-6 {an Rs of zero fails} -body {
    chimatch::noisefactor::cs_pair gamma3 1.0 gm3 0.015 gamma4 1.0 gm4 0.013 {*}[dict replace $matched rs 0]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*rs must be greater than zero*}

test noisefactor-pair-7 {a missing gamma fails} -body {
    chimatch::noisefactor::cs_pair gamma3 1.0 gm3 0.015 gm4 0.013 {*}$matched
} -returnCodes error -errorCode CHIMATCH -match glob -result {*argument gamma4 is missing*}

test noisefactor-pair-8 {a text mismatch fails} -body {
    chimatch::noisefactor::cs_pair gamma3 1.0 gm3 0.015 gamma4 1.0 gm4 0.013 {*}[dict replace $matched delta small]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*delta must be a complex number*}

# flicker of the pair in the predicted noise terms

# every row of one device at one length gets the given gamma and flicker share
proc with_flicker {noise device length gamma share} {
    dict for {at bygmid} [dict get $noise $device] {
        if {abs($at - $length) > 1e-9 * $length} continue
        dict for {gmid byfrequency} $bygmid {
            dict for {frequency row} $byfrequency {
                dict set noise $device $at $gmid $frequency \
                    [list [expr {(1 + $share) * 1e-22}] [expr {$share * 1e-22}] $gamma]
            }
        }
    }
    return $noise
}

test noisefactor-pair-flicker-1 {each device of the pair adds its own flicker share to its own channel noise} -body {
    set prediction [chimatch::predict::block tt_27]
    set noise [chimatch::lookup::noise tt_27]
    # M3 at gamma 1 with a flicker share of 4, M4 at gamma 2 with a share of 1, read at a table frequency
    foreach {name gamma share} {M3 1.0 4.0 M4 2.0 1.0} {
        set record [dict get $prediction transistors $name]
        set noise [with_flicker $noise [dict get $record model] [dict get $record length] $gamma $share]
    }
    set values [chimatch::response::values $prediction]
    set result [chimatch::response::noise_terms $prediction $values $noise 2e8 [chimatch::response::options {}]]
    set gm3 [dict get $values gm3]
    set gm4 [dict get $values gm4]
    set gin [dict get $result gin]
    lassign [dict get $result delta] re im
    set kelvin [expr {273.15 + [dict get $prediction temperature]}]
    set channel [expr {1.0 * $gm3 * (1 + 4.0) + 2.0 * $gm4 * (1 + 1.0)}]
    set expected [expr {(1 + 50 * $gin) ** 2 / 4 * ((1 + $re) ** 2 + $im ** 2) * $kelvin / 290.0
        * $channel / (($gm3 + $gm4) ** 2 * 50)}]
    near [dict get $result terms pair] $expected
} -result 1

# R3

test noisefactor-r3-1 {matched and cancelled: 1/(R3 G^2 Rs)} -body {
    set term [chimatch::noisefactor::r3 r3 400 {*}$stage {*}$matched]
    near $term [expr {1.0 / (400 * 0.016 ** 2 * 50)}]
} -result 1

test noisefactor-r3-2 {the CG share of the signal scales it} -body {
    set term [chimatch::noisefactor::r3 r3 400 {*}$stage {*}[dict replace $matched delta {0.2 0}]]
    near $term [expr {0.8 ** 2 / (400 * 0.016 ** 2 * 50)}]
} -result 1

test noisefactor-r3-3 {a CG stage without transconductance fails} -body {
    chimatch::noisefactor::r3 r3 400 {*}[dict replace $stage gm2 0 gmb2 0] {*}$matched
} -returnCodes error -errorCode CHIMATCH -match glob -result {*no transconductance*}

test noisefactor-r3-4 {an R3 of zero fails} -body {
    chimatch::noisefactor::r3 r3 0 {*}$stage {*}$matched
} -returnCodes error -errorCode CHIMATCH -match glob -result {*r3 must be greater than zero*}

# active inductor

test noisefactor-inductor-1 {current density at d3 over 4kT0 Rs (gm3 + gm4)^2} -body {
    set term [chimatch::noisefactor::active_inductor density 1e-22 gm3 0.015 gm4 0.013 \
        rs 50 gin 0.02 delta {0 0}]
    near $term [expr {1e-22 / (4 * $boltzmann * 290 * 50 * 0.028 ** 2)}]
} -result 1

test noisefactor-inductor-2 {a negative density fails} -body {
    chimatch::noisefactor::active_inductor density -1e-24 gm3 0.015 gm4 0.013 rs 50 gin 0.02 delta {0 0}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*density must not be negative*}

test noisefactor-inductor-3 {a density of zero gives zero} -body {
    chimatch::noisefactor::active_inductor density 0 gm3 0.015 gm4 0.013 rs 50 gin 0.02 delta {0 0}
} -result 0.0

# active inductor noise sources

# gm7 + gds7 + gds8 = 0.56 mS at x; R6 with the diode is 4 kohm, beside 1/gds10 Ry = 3.33 kohm;
# (gm9 + gmb9 + gds9) R5 = 1, so Gm9 = 2 mS
set devices7to11 {gm7 0.5e-3 gds7 0.05e-3 gamma7 1.2 gm8 1e-3 gds8 0.01e-3 gamma8 1.5
    gm9 4e-3 gmb9 0.6e-3 gds9 0.4e-3 gamma9 1.1 gm10 0.8e-3 gds10 0.05e-3 gamma10 1.3
    gm11 1.6e-3 gmb11 0.3e-3 gds11 0.4e-3 gamma11 1.0 r5 200 r6 3500 temperature 300}
set kt4 [expr {4 * $boltzmann * 300}]

proc sources_near {noise expected} {
    set off {}
    dict for {name value} $expected {
        if {![near [dict get $noise $name] $value]} {
            lappend off [format "%s %.6g, not %.6g" $name [dict get $noise $name] $value]
        }
    }
    return [expr {$off eq {} ? "ok" : [join $off {; }]}]
}

test noisefactor-ai-1 {each source at low frequency against the formula written in the test} -body {
    set noise [chimatch::noisefactor::inductor_noise f 1e6 ct 0 cy 0 {*}$devices7to11]
    set y [expr {(2e-3 / 0.3e-3) ** 2}]
    set x [expr {(0.8e-3 / 0.56e-3) ** 2 * $y}]
    sources_near $noise [dict create \
        m7 [expr {$kt4 * 1.2 * 0.5e-3 * $x}] \
        m8 [expr {$kt4 * 1.5 * 1e-3 * $x}] \
        m9 [expr {$kt4 * 1.1 * 4e-3 / 4}] \
        m10 [expr {$kt4 * 1.3 * 0.8e-3 * $y}] \
        m11 [expr {$kt4 * 1.6e-3 / 64 * $y}] \
        r5 [expr {$kt4 / 200 / 4}] \
        r6 [expr {$kt4 / 3500 * 49 / 64 * $y}]]
} -result ok

test noisefactor-ai-2 {the total is the sum of the sources} -body {
    set noise [chimatch::noisefactor::inductor_noise f 1e6 ct 0 cy 0 {*}$devices7to11]
    set sum 0.0
    foreach name {m7 m8 m9 m10 m11 r5 r6} {
        set sum [expr {$sum + [dict get $noise $name]}]
    }
    list [lsort [dict keys $noise]] [near [dict get $noise total] $sum]
} -result {{m10 m11 m7 m8 m9 r5 r6 total} 1}

test noisefactor-ai-3 {at 0.6 GHz the capacitances at x and y lower what passes through them} -body {
    set noise [chimatch::noisefactor::inductor_noise f 0.6e9 ct 50e-15 cy 80e-15 {*}$devices7to11]
    set bx [expr {2 * $pi * 0.6e9 * 50e-15}]
    set by [expr {2 * $pi * 0.6e9 * 80e-15}]
    set y [expr {2e-3 ** 2 / (0.3e-3 ** 2 + $by ** 2)}]
    set x [expr {0.8e-3 ** 2 / (0.56e-3 ** 2 + $bx ** 2) * $y}]
    sources_near $noise [dict create \
        m7 [expr {$kt4 * 1.2 * 0.5e-3 * $x}] \
        m8 [expr {$kt4 * 1.5 * 1e-3 * $x}] \
        m9 [expr {$kt4 * 1.1 * 4e-3 / 4}] \
        m10 [expr {$kt4 * 1.3 * 0.8e-3 * $y}] \
        m11 [expr {$kt4 * 1.6e-3 / 64 * $y}] \
        r5 [expr {$kt4 / 200 / 4}] \
        r6 [expr {$kt4 / 3500 * 49 / 64 * $y}]]
} -result ok

test noisefactor-ai-4 {the capacitances do not count at zero frequency} -body {
    set with [chimatch::noisefactor::inductor_noise f 0 ct 50e-15 cy 80e-15 {*}$devices7to11]
    set without [chimatch::noisefactor::inductor_noise f 1e6 ct 0 cy 0 {*}$devices7to11]
    near [dict get $with total] [dict get $without total]
} -result 1

test noisefactor-ai-5 {the temperature scales every source} -body {
    set cold [chimatch::noisefactor::inductor_noise f 1e6 ct 0 cy 0 {*}[dict replace $devices7to11 temperature 150]]
    set warm [chimatch::noisefactor::inductor_noise f 1e6 ct 0 cy 0 {*}$devices7to11]
    near [expr {2 * [dict get $cold total]}] [dict get $warm total]
} -result 1

test noisefactor-ai-6 {a missing cy fails} -body {
    chimatch::noisefactor::inductor_noise f 1e6 ct 0 {*}$devices7to11
} -returnCodes error -errorCode CHIMATCH -match glob -result {*argument cy is missing*}

test noisefactor-ai-7 {a missing gamma fails} -body {
    chimatch::noisefactor::inductor_noise f 1e6 ct 0 cy 0 {*}[dict remove $devices7to11 gamma9]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*argument gamma9 is missing*}

test noisefactor-ai-8 {a negative gds10 fails} -body {
    chimatch::noisefactor::inductor_noise f 1e6 ct 0 cy 0 {*}[dict replace $devices7to11 gds10 -1e-6]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gds10 must not be negative*}

test noisefactor-ai-9 {a negative capacitance fails} -body {
    chimatch::noisefactor::inductor_noise f 1e6 ct -1e-15 cy 0 {*}$devices7to11
} -returnCodes error -errorCode CHIMATCH -match glob -result {*ct must not be negative*}

test noisefactor-ai-10 {a text gm9 fails} -body {
    chimatch::noisefactor::inductor_noise f 1e6 ct 0 cy 0 {*}[dict replace $devices7to11 gm9 4mS]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gm9 must be a number, got '4mS'*}

test noisefactor-ai-11 {an R5 of zero fails} -body {
    chimatch::noisefactor::inductor_noise f 1e6 ct 0 cy 0 {*}[dict replace $devices7to11 r5 0]
} -returnCodes error -errorCode CHIMATCH -match glob -result {*r5 must be greater than zero*}

test noisefactor-ai-12 {an unknown argument fails} -body {
    chimatch::noisefactor::inductor_noise f 1e6 ct 0 cy 0 cx 1e-15 {*}$devices7to11
} -returnCodes error -errorCode CHIMATCH -match glob -result {*unknown argument cx*}

# output stage

test noisefactor-output-1 {M5, M6 and the load referred through the CG path} -body {
    set term [chimatch::noisefactor::output_stage f 0 gamma5 1 gm5 0.02 gamma6 1 gm6 0.02 rl 50 \
        r3 400 cd2 0 {*}$stage {*}$matched]
    near $term [expr {0.06 * (1 / 400.0) ** 2 / (0.016 ** 2 * 0.02 ** 2 * 50)}]
} -result 1

test noisefactor-output-2 {the d2 capacitance raises it at high frequency} -body {
    set term [chimatch::noisefactor::output_stage f 1e9 gamma5 1 gm5 0.02 gamma6 1 gm6 0.02 rl 50 \
        r3 400 cd2 1e-13 {*}$stage {*}$matched]
    set d2 [expr {(1 / 400.0) ** 2 + (2 * $pi * 1e9 * 1e-13) ** 2}]
    near $term [expr {0.06 * $d2 / (0.016 ** 2 * 0.02 ** 2 * 50)}]
} -result 1

test noisefactor-output-3 {a gm6 of zero fails} -body {
    chimatch::noisefactor::output_stage f 0 gamma5 1 gm5 0.02 gamma6 1 gm6 0 rl 50 \
        r3 400 cd2 0 {*}$stage {*}$matched
} -returnCodes error -errorCode CHIMATCH -match glob -result {*gm6 must be greater than zero*}

test noisefactor-output-4 {a missing load fails} -body {
    chimatch::noisefactor::output_stage f 0 gamma5 1 gm5 0.02 gamma6 1 gm6 0.02 \
        r3 400 cd2 0 {*}$stage {*}$matched
} -returnCodes error -errorCode CHIMATCH -match glob -result {*argument rl is missing*}

# flicker

test noisefactor-flicker-1 {the share falls as 1/f from where it was read} -body {
    near [chimatch::noisefactor::flicker channel 0.9 ratio 0.05 at 2e8 f 6e8] 0.015
} -result 1

test noisefactor-flicker-2 {a frequency of zero fails} -body {
    chimatch::noisefactor::flicker channel 0.9 ratio 0.05 at 2e8 f 0
} -returnCodes error -errorCode CHIMATCH -match glob -result {*f must be greater than zero*}

test noisefactor-flicker-3 {a small frequency is taken} -body {
    near [chimatch::noisefactor::flicker channel 0.9 ratio 0.05 at 2e8 f 1e-3] [expr {0.045 * 2e8 / 1e-3}]
} -result 1

test noisefactor-flicker-4 {a negative ratio fails} -body {
    chimatch::noisefactor::flicker channel 0.9 ratio -0.01 at 2e8 f 6e8
} -returnCodes error -errorCode CHIMATCH -match glob -result {*ratio must not be negative*}

# bias resistor

test noisefactor-bias-1 {bias resistor behind a coupling capacitor} -body {
    set term [chimatch::noisefactor::bias_resistor f 1e8 r 1e5 c 1e-11 cgate 0 gm 0.015 \
        gm3 0.015 gm4 0.013 {*}$matched]
    set x [expr {1 / (2 * $pi * 1e8 * 1e-11)}]
    set norm [expr {25.0 ** 2 + $x ** 2}]
    set divider [expr {(1 + 1e5 * 25 / $norm) ** 2 + (1e5 * $x / $norm) ** 2}]
    near $term [expr {1e5 / 50.0 * (0.015 / 0.028) ** 2 / $divider}]
} -result 1

test noisefactor-bias-2 {far above the RC corner it tends to k^2/(w^2 C^2 R Rs)} -body {
    set term [chimatch::noisefactor::bias_resistor f 1e8 r 1e9 c 1e-12 cgate 0 gm 1 \
        gm3 1 gm4 0 {*}$matched]
    set limit [expr {1 / ((2 * $pi * 1e8 * 1e-12) ** 2 * 1e9 * 50)}]
    expr {abs($term / $limit - 1) < 1e-3}
} -result 1

test noisefactor-bias-3 {the gate capacitance shunts the noise} -body {
    set term [chimatch::noisefactor::bias_resistor f 1e8 r 1e5 c 1e-11 cgate 1e-12 gm 0.015 \
        gm3 0.015 gm4 0.013 {*}$matched]
    set w [expr {2 * $pi * 1e8}]
    set x [expr {1 / ($w * 1e-11)}]
    set norm [expr {25.0 ** 2 + $x ** 2}]
    set divider [expr {(1 + 1e5 * 25 / $norm) ** 2 + (1e5 * ($x / $norm + $w * 1e-12)) ** 2}]
    near $term [expr {1e5 / 50.0 * (0.015 / 0.028) ** 2 / $divider}]
} -result 1

test noisefactor-bias-4 {a frequency of zero fails} -body {
    chimatch::noisefactor::bias_resistor f 0 r 1e5 c 1e-11 cgate 0 gm 0.015 gm3 0.015 gm4 0.013 {*}$matched
} -returnCodes error -errorCode CHIMATCH -match glob -result {*f must be greater than zero*}

test noisefactor-bias-5 {a coupling capacitor of zero fails} -body {
    chimatch::noisefactor::bias_resistor f 1e8 r 1e5 c 0 cgate 0 gm 0.015 gm3 0.015 gm4 0.013 {*}$matched
} -returnCodes error -errorCode CHIMATCH -match glob -result {*c must be greater than zero*}

test noisefactor-bias-6 {a negative resistor fails} -body {
    chimatch::noisefactor::bias_resistor f 1e8 r -1 c 1e-11 cgate 0 gm 0.015 gm3 0.015 gm4 0.013 {*}$matched
} -returnCodes error -errorCode CHIMATCH -match glob -result {*r must be greater than zero*}

# current sink at the input

test noisefactor-sink-1 {degenerated sink} -body {
    set term [chimatch::noisefactor::input_sink gamma12 1 gm12 6e-3 gmb12 1e-3 r12 240 rs 50 temperature 290]
    near $term [expr {(6e-3 + 7e-3 ** 2 * 240) / (1 + 7e-3 * 240) ** 2 * 50}]
} -result 1

test noisefactor-sink-2 {without degeneration the channel noise alone} -body {
    set term [chimatch::noisefactor::input_sink gamma12 1 gm12 6e-3 gmb12 1e-3 r12 0 rs 50 temperature 290]
    near $term [expr {6e-3 * 50}]
} -result 1

test noisefactor-sink-3 {a negative R12 fails} -body {
    chimatch::noisefactor::input_sink gamma12 1 gm12 6e-3 gmb12 1e-3 r12 -1 rs 50 temperature 290
} -returnCodes error -errorCode CHIMATCH -match glob -result {*r12 must not be negative*}

# uncancelled and residual

test noisefactor-unc-1 {M2, M1 and R1 with nothing cancelling them} -body {
    set term [chimatch::noisefactor::uncancelled gamma1 1 gm1 2e-3 r1 1000 gds1 0 gamma2 1 gm2 5e-3 \
        rs 50 temperature 290]
    near $term [expr {50 * (5e-3 + (2e-3 + 1e-3) * (5e-3 * 1000) ** 2)}]
} -result 1

test noisefactor-unc-2 {M1's output conductance lowers the gate noise} -body {
    set term [chimatch::noisefactor::uncancelled gamma1 1 gm1 2e-3 r1 1000 gds1 1e-3 gamma2 1 gm2 5e-3 \
        rs 50 temperature 290]
    near $term [expr {50 * (5e-3 + (2e-3 + 1e-3) * (5e-3 * 500) ** 2)}]
} -result 1

test noisefactor-unc-3 {an R1 of zero fails} -body {
    chimatch::noisefactor::uncancelled gamma1 1 gm1 2e-3 r1 0 gds1 0 gamma2 1 gm2 5e-3 rs 50 temperature 290
} -returnCodes error -errorCode CHIMATCH -match glob -result {*r1 must be greater than zero*}

test noisefactor-unc-4 {a temperature of zero fails} -body {
    chimatch::noisefactor::uncancelled gamma1 1 gm1 2e-3 r1 1000 gds1 0 gamma2 1 gm2 5e-3 rs 50 temperature 0
} -returnCodes error -errorCode CHIMATCH -match glob -result {*temperature must be greater than zero*}

test noisefactor-residual-1 {|delta|^2 of the uncancelled factor} -body {
    near [chimatch::noisefactor::residual uncancelled 4 delta {0.3 0.4}] 1.0
} -result 1

test noisefactor-residual-2 {a negative uncancelled factor fails} -body {
    chimatch::noisefactor::residual uncancelled -1 delta {0.3 0.4}
} -returnCodes error -errorCode CHIMATCH -match glob -result {*uncancelled must not be negative*}

# sum and figure

test noisefactor-factor-1 {one plus the terms} -body {
    near [chimatch::noisefactor::factor 0.5 0.25] 1.75
} -result 1

test noisefactor-factor-2 {a term of zero is taken} -body {
    near [chimatch::noisefactor::factor 0 0.5] 1.5
} -result 1

test noisefactor-factor-3 {a negative term fails} -body {
    chimatch::noisefactor::factor 0.5 -1e-12
} -returnCodes error -errorCode CHIMATCH -match glob -result {*is negative*}

test noisefactor-factor-4 {a text term fails} -body {
    chimatch::noisefactor::factor 0.5 lots
} -returnCodes error -errorCode CHIMATCH -match glob -result {*is not a number*}

test noisefactor-factor-5 {no term fails} -body {
    chimatch::noisefactor::factor
} -returnCodes error -errorCode CHIMATCH -match glob -result {*no noise term*}

test noisefactor-figure-1 {10 log10 of the factor} -body {
    near [chimatch::noisefactor::figure factor 2] [expr {10 * log10(2)}]
} -result 1

test noisefactor-figure-2 {a factor of 1 is 0 dB} -body {
    chimatch::noisefactor::figure factor 1
} -result 0.0

test noisefactor-figure-3 {a factor below 1 fails} -body {
    chimatch::noisefactor::figure factor 0.999
} -returnCodes error -errorCode CHIMATCH -match glob -result {*below 1*}

test noisefactor-figure-4 {an infinite factor fails} -body {
    chimatch::noisefactor::figure factor Inf
} -returnCodes error -errorCode CHIMATCH -match glob -result {*factor must be a number*}

test noisefactor-figure-5 {a missing factor fails} -body {
    chimatch::noisefactor::figure
} -returnCodes error -errorCode CHIMATCH -match glob -result {*argument factor is missing*}

cleanupTests
