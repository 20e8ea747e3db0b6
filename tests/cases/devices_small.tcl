# a small device list for the table tests
array set devices {
    nfet_01v8.width   5.0
    nfet_01v8.lengths {0.15 0.5}
    pfet_01v8.width   5.0
    pfet_01v8.lengths {0.15}
    nfet_01v8@2.width   2.0
    nfet_01v8@2.lengths {0.15}
}

array set grid {
    vgs_step 0.025
    vds_step 0.1
    vsb      {0.0 0.4 0.8}
}

array set noise {
    gmid        {8 11}
    vds         0.9
    frequencies {1e8 2e8 1e9}
}

array set resistors {
    res_high_po_5p73 {0.5 40}
}
