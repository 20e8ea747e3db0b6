# devices of the lookup tables: the drawn finger width and the lengths of each flavour
array set devices {
    nfet_01v8.width      5.0
    nfet_01v8.lengths    {0.15 0.18 0.25 0.35 0.5 1.0}
    nfet_01v8_lvt.width  5.0
    nfet_01v8_lvt.lengths {0.15 0.18 0.25 0.35 0.5 1.0}
    pfet_01v8.width      5.0
    pfet_01v8.lengths    {0.15 0.18 0.25 0.35 0.5 1.0}
}

# bias grid, in volts, magnitudes for the pfet
array set grid {
    vgs_step 0.025
    vds_step 0.1
    vsb      {0.0 0.4 0.8}
}

# noise table: gm/ID points at one drain voltage, and the frequencies read
array set noise {
    gmid        {5 8 11}
    vds         0.9
    frequencies {1e8 2e8 1e9}
}
