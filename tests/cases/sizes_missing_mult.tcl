# C1.mult left out
array set sizes {
    M1.model nfet_01v8  M1.wf 2.0  M1.nf 4  M1.l 0.15  M1.w 8.0
    C1.w 25.0  C1.l 25.0
}
