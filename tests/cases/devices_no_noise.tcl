# a device list without its noise points
array set devices {
    nfet_01v8.width   5.0
    nfet_01v8.lengths {0.15 0.5}
    pfet_01v8.width   5.0
    pfet_01v8.lengths {0.15}
}

array set grid {
    vgs_step 0.025
    vds_step 0.1
    vsb      {0.0 0.4 0.8}
}
