.subckt chimatch_lna in out vdd vss
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=@W L=25.0 m=8
.ends
