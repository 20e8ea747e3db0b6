.subckt chimatch_lna in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.0 m=1
.ends
