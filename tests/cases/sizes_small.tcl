# values just inside the limits: one finger, one unit, a 1 nm resistor, w within rounding of wf * nf
array set sizes {
    M1.model nfet_01v8  M1.wf 0.42  M1.nf 1  M1.l 0.15
    M2.model pfet_01v8  M2.wf 0.42  M2.nf 3  M2.l 0.15  M2.w 1.26
    R1.model res_high_po_5p73  R1.l 0.001
    R2.model res_generic_po  R2.w 0.33  R2.l 0.001
    C1.w 2.0  C1.l 2.0  C1.mult 1
}
set sizes(M1.w) [expr {$sizes(M1.wf) * $sizes(M1.nf)}]
