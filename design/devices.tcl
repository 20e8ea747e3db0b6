# devices of the lookup tables: the drawn finger width and the lengths of each flavour,
# and flavour@width for the narrower fingers that the block draws
array set devices {
    nfet_01v8.width      5.0
    nfet_01v8.lengths    {0.15 0.18 0.25 0.35 0.5 1.0}
    nfet_01v8_lvt.width  5.0
    nfet_01v8_lvt.lengths {0.15 0.18 0.25 0.35 0.5 1.0}
    pfet_01v8.width      5.0
    pfet_01v8.lengths    {0.15 0.18 0.25 0.35 0.5 1.0}
    nfet_01v8@2.width    2.0
    nfet_01v8@2.lengths  {0.15}
    pfet_01v8@2.width    2.0
    pfet_01v8@2.lengths  {0.15}
    nfet_01v8_lvt@4.width   4.0
    nfet_01v8_lvt@4.lengths {0.35}
    nfet_01v8@1p2.width     1.2
    nfet_01v8@1p2.lengths   {1.2}
}

# bias grid, in volts, magnitudes for the pfet
array set grid {
    vgs_step 0.025
    vds_step 0.1
    vsb      {0.0 0.4 0.8 1.2}
}

# noise table: gm/ID points at one drain voltage, and the frequencies read
array set noise {
    gmid        {4 5 6.5 8 9.5 11 12.5 15 18 21 24}
    vds         0.9
    frequencies {1e8 2e8 1e9}
}

# resistor table: lengths of each poly resistor read at every corner, in um
array set resistors {
    res_xhigh_po_0p35 {0.5 5 40}
    res_xhigh_po_0p69 {0.5 5 40}
    res_xhigh_po_1p41 {0.5 5 40}
    res_high_po_0p69  {0.5 5 40}
    res_high_po_1p41  {0.5 5 40}
    res_high_po_5p73  {0.5 5 40}
}

# capacitor table: sides of each MIM capacitor read at every corner, in um
array set capacitors {
    cap_mim_m3_1 {2 25}
}
