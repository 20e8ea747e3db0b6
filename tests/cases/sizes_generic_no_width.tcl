# res_generic_po has no width in its name, so R1.w is needed
array set sizes {
    R1.model res_generic_po  R1.l 1.65
}
