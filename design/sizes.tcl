# first cut: these values come from the first budget until `chimatch size` writes this file
array set sizes {
    M1.model nfet_01v8      M1.wf 2   M1.nf 4   M1.l 0.15
    M2.model nfet_01v8      M2.wf 5   M2.nf 10   M2.l 0.15
    M12.model nfet_01v8     M12.wf 5  M12.nf 16  M12.l 0.15
    M3.model nfet_01v8_lvt  M3.wf 5   M3.nf 24   M3.l 0.35
    M4.model pfet_01v8      M4.wf 5   M4.nf 36   M4.l 0.15
    M5.model nfet_01v8_lvt  M5.wf 5   M5.nf 36   M5.l 0.35
    M6.model nfet_01v8      M6.wf 5   M6.nf 12   M6.l 0.15
    M7.model pfet_01v8      M7.wf 2   M7.nf 2   M7.l 0.15
    M8.model nfet_01v8_lvt      M8.wf 4   M8.nf 2   M8.l 0.35
    M9.model nfet_01v8      M9.wf 2   M9.nf 8   M9.l 0.15
    M10.model pfet_01v8     M10.wf 2  M10.nf 4  M10.l 0.15
    M11.model nfet_01v8     M11.wf 2  M11.nf 4  M11.l 0.15
    MREFN.model nfet_01v8   MREFN.wf 2.0 MREFN.nf 1 MREFN.l 0.15
    MREFP.model pfet_01v8   MREFP.wf 5 MREFP.nf 2 MREFP.l 0.15
    MDEC.model nfet_01v8    MDEC.wf 50 MDEC.nf 8 MDEC.l 10

    R1.model res_high_po_5p73   R1.l 12
    R3.model res_high_po_5p73   R3.l 5.5
    R12.model res_high_po_5p73  R12.l 3
    R5.model res_high_po_1p41   R5.l 0.55
    R6.model res_high_po_1p41   R6.l 5
    R4.model res_xhigh_po_0p35  R4.l 40.0
    R7.model res_xhigh_po_0p35  R7.l 40.0
    R8.model res_xhigh_po_0p35  R8.l 40.0
    RREFN.model res_xhigh_po_0p69 RREFN.l 10.0
    RREFP.model res_xhigh_po_0p69 RREFP.l 4.0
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
