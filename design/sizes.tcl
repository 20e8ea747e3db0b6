# first cut: these values come from the first budget until `chimatch size` writes this file
array set sizes {
    M1.model nfet_01v8      M1.wf 2   M1.nf 4   M1.l 0.15
    M2.model nfet_01v8      M2.wf 5   M2.nf 10   M2.l 0.15
    M12.model nfet_01v8     M12.wf 2  M12.nf 44  M12.l 0.15
    M3.model nfet_01v8_lvt  M3.wf 5   M3.nf 24   M3.l 0.35
    M4.model pfet_01v8      M4.wf 5   M4.nf 36   M4.l 0.15
    M5.model nfet_01v8_lvt  M5.wf 5   M5.nf 36   M5.l 0.35
    M6.model nfet_01v8      M6.wf 5   M6.nf 12   M6.l 0.15
    M7.model pfet_01v8      M7.wf 2   M7.nf 2   M7.l 0.15
    M8.model nfet_01v8_lvt      M8.wf 4   M8.nf 2   M8.l 0.35
    M9.model nfet_01v8      M9.wf 2   M9.nf 8   M9.l 0.15
    M10.model pfet_01v8     M10.wf 2  M10.nf 4  M10.l 0.15
    M11.model nfet_01v8     M11.wf 2  M11.nf 4  M11.l 0.15
    MCA.model nfet_01v8     MCA.wf 1.2 MCA.nf 1 MCA.l 1.2
    MCB.model nfet_01v8     MCB.wf 1.2 MCB.nf 1 MCB.l 1.2
    MPA.model pfet_01v8     MPA.wf 5   MPA.nf 1 MPA.l 0.5
    MPB.model pfet_01v8     MPB.wf 5   MPB.nf 1 MPB.l 0.5
    MPN.model pfet_01v8     MPN.wf 5   MPN.nf 1 MPN.l 0.5
    MON.model nfet_01v8     MON.wf 2   MON.nf 1 MON.l 0.15
    MNP.model nfet_01v8     MNP.wf 1.2 MNP.nf 1 MNP.l 1.2
    MOP.model pfet_01v8     MOP.wf 5   MOP.nf 1 MOP.l 0.15
    MSG.model pfet_01v8     MSG.wf 0.84 MSG.nf 1 MSG.l 2
    MSD.model nfet_01v8     MSD.wf 0.84 MSD.nf 1 MSD.l 4
    MSU.model nfet_01v8     MSU.wf 0.84 MSU.nf 1 MSU.l 2
    MDEC.model nfet_01v8    MDEC.wf 50 MDEC.nf 8 MDEC.l 10

    R1.model res_high_po_5p73   R1.l 12
    R3.model res_high_po_5p73   R3.l 5.5
    R12.model res_high_po_5p73  R12.l 3
    R5.model res_high_po_1p41   R5.l 0.55
    R6.model res_high_po_1p41   R6.l 5
    R4.model res_xhigh_po_0p35  R4.l 40.0
    R7.model res_xhigh_po_0p35  R7.l 40.0
    R8.model res_xhigh_po_0p35  R8.l 40.0
    RREFX.model res_xhigh_po_1p41 RREFX.l 0.76
    RREFH.model res_high_po_0p69  RREFH.l 10.590
    RP.model res_xhigh_po_0p35    RP.l 25.070
    RFN.model res_xhigh_po_0p35 RFN.l 40.0
    RFP.model res_xhigh_po_0p35 RFP.l 40.0
    RDAMP.model res_generic_po  RDAMP.w 14 RDAMP.l 1.65

    C1.w 25.0  C1.l 25.0  C1.mult 8
    C3.w 25.0  C3.l 25.0  C3.mult 8
    C4.w 25.0  C4.l 25.0  C4.mult 8
    CX.w 2.0   CX.l 2.0   CX.mult 1
    CFN.w 25.0 CFN.l 25.0 CFN.mult 1
    CFP.w 25.0 CFP.l 25.0 CFP.mult 1
}

# total width of every transistor
foreach key [array names sizes *.nf] {
    set device [lindex [split $key .] 0]
    set sizes($device.w) [expr {$sizes($device.wf) * $sizes($device.nf)}]
}
unset -nocomplain key device

# branch currents of the first cut at tt_27, predicted with its simple bias cell;
# `chimatch bias --write` sizes RREFH and RP of the constant-gm cell for them
array set targets {
    M2.id 347.1e-6
    M4.id 1640e-6
}
