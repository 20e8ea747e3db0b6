.subckt chimatch_lna in out vdd vss
XM1 out in net1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.0 nf=4 m=1
XR1 net1 vss vss sky130_fd_pr__res_high_po_1p41 L=1.0 mult=1 m=1
.ends
