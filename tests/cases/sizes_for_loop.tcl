array set sizes {
    R1.model res_high_po_5p73  R1.l 10.0
}
for {set i 0} {1} {} {}
