array set sizes {
    Q1.model npn_05v5  Q1.area 1.0
}
