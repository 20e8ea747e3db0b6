.subckt bias_simple vdd vss
XMREFN vdd vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
.ends
