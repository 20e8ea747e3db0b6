array set sizes {
    R1.model res_high_po_5p73  R1.l 10.0
}
foreach outer [lrepeat 10000 x] {
    foreach inner [lrepeat 10000 x] {
        foreach innermost [lrepeat 10000 x] {}
    }
}
