# the flavours and lengths of the d3 branch and the active inductor
array set devices {
    nfet_01v8.width       5.0
    nfet_01v8.lengths     {0.15}
    nfet_01v8_lvt.width   5.0
    nfet_01v8_lvt.lengths {0.35}
    pfet_01v8.width       5.0
    pfet_01v8.lengths     {0.15}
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
