proc build_bias_simple {} {
    global sizes
    lay::new_cell bias_simple

    foreach device {MREFN MREFP} {
        set def($device) [lay::mos_cell $sizes($device.model) $sizes($device.wf) \
                              $sizes($device.nf) $sizes($device.l)]
    }
    foreach device {RREFN RREFP RFN RFP} {
        set def($device) [lay::res_cell $sizes($device.model) $sizes($device.l)]
    }
    foreach device {CFN CFP} {
        set def($device) [lay::cap_cell $sizes($device.w) $sizes($device.l) $sizes($device.mult)]
    }

    set parts {}
    foreach {device kind nets} {
        RREFN res {nb vdd vss}
        MREFN mos {nb nb vss vss}
        RFN   res {nb vbn vss}
        CFN   cap {vbn vss}
        CFP   cap {vbp vdd}
        RFP   res {pb vbp vss}
        MREFP mos {pb pb vdd vdd}
        RREFP res {pb vss vss}
    } {
        lappend parts [dict create kind $kind def $def($device) name X$device nets $nets]
    }
    lay::build_cell bias_simple $parts {vss nb pb vbn vbp vdd} {vbn vbp vdd vss}
}
