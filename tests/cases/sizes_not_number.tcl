# SPICE suffix in a file that holds micrometres
array set sizes {
    C1.w 2.0u  C1.l 2.0  C1.mult 1
}
