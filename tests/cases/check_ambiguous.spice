* two transistors on the same nets cannot be told apart by the check
.subckt chimatch_lna in out vdd vss
XM1 g2 g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 m=1
XM2 vss g1 g2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 m=1
.ends
