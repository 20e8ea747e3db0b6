array set sizes {
    M1 nfet_01v8
}
