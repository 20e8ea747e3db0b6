# M1.wf left out
array set sizes {
    M1.model nfet_01v8  M1.nf 4  M1.l 0.15  M1.w 8.0
    R1.model res_high_po_5p73  R1.l 10.0
    C1.w 25.0  C1.l 25.0  C1.mult 8
}
