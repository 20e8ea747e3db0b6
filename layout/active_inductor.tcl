proc build_active_inductor {} {
    global sizes
    lay::new_cell active_inductor

    foreach device {M7 M8 M9 M10 M11} {
        set def($device) [lay::mos_cell $sizes($device.model) $sizes($device.wf) \
                              $sizes($device.nf) $sizes($device.l)]
    }
    foreach device {R5 R6} {
        set def($device) [lay::res_cell $sizes($device.model) $sizes($device.l)]
    }
    set def(CX) [lay::cap_cell $sizes(CX.w) $sizes(CX.l) $sizes(CX.mult)]

    # nets in mos order d g s b, resistor order near far body, cap order top bottom
    set parts {}
    foreach {device kind nets} {
        CX  cap {x vdd}
        M7  mos {x x vdd vdd}
        M10 mos {y x vdd vdd}
        M8  mos {x port vss vss}
        M11 mos {z z vss vss}
        R6  res {y z vss}
        M9  mos {port y s9 vss}
        R5  res {s9 vss vss}
    } {
        lappend parts [dict create kind $kind def $def($device) name X$device nets $nets]
    }
    lay::build_cell active_inductor $parts {vss s9 z y x port vdd} {port vdd vss}
}
