.subckt chimatch_lna in out vdd vss
XM1 out in d9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.0 nf=4 m=1
.ends
