proc build_bias_cgm {} {
    global sizes
    lay::new_cell bias_cgm

    foreach device {MCA MCB MPA MPB MPN MON MNP MOP MSG MSD MSU} {
        set def($device) [lay::mos_cell $sizes($device.model) $sizes($device.wf) \
                              $sizes($device.nf) $sizes($device.l)]
    }
    foreach device {RREFX RREFH RP RFN RFP} {
        set def($device) [lay::res_cell $sizes($device.model) $sizes($device.l)]
    }
    foreach device {CFN CFP} {
        set def($device) [lay::cap_cell $sizes($device.w) $sizes($device.l) $sizes($device.mult)]
    }

    # the core pair and its mirror sit side by side, the output branches follow
    set parts {}
    foreach {device kind nets} {
        MSU   mos {pr su vss vss}
        MSD   mos {su nr vss vss}
        MSG   mos {su nr vdd vdd}
        MPA1  mos {pr pr vdd vdd}
        MPB1  mos {nr pr vdd vdd}
        MPA2  mos {pr pr vdd vdd}
        MPB2  mos {nr pr vdd vdd}
        MPB3  mos {nr pr vdd vdd}
        MPA3  mos {pr pr vdd vdd}
        MPB4  mos {nr pr vdd vdd}
        MPA4  mos {pr pr vdd vdd}
        MCB1  mos {pr nr ns vss}
        MCB2  mos {pr nr ns vss}
        MCA   mos {nr nr vss vss}
        MCB3  mos {pr nr ns vss}
        MCB4  mos {pr nr ns vss}
        RREFX res {ns nh vss}
        RREFH res {nh vss vss}
        MPN1  mos {nb pr vdd vdd}
        MPN2  mos {nb pr vdd vdd}
        MPN3  mos {nb pr vdd vdd}
        MPN4  mos {nb pr vdd vdd}
        MON   mos {nb nb vss vss}
        RFN   res {nb vbn vss}
        CFN   cap {vbn vss}
        MNP   mos {pb nr vss vss}
        RP    res {pb vss vss}
        MOP   mos {pb pb vdd vdd}
        RFP   res {pb vbp vss}
        CFP   cap {vbp vdd}
    } {
        set base [regsub {\d+$} $device {}]
        lappend parts [dict create kind $kind def $def($base) name X$device nets $nets]
    }
    lay::build_cell bias_cgm $parts {vss ns nh nr su pr nb pb vbn vbp vdd} {vbn vbp vdd vss}
}
