* M1 as the schematic writes it (W = 8, nf = 4) beside the four 2 um fingers that the layout draws
.subckt chimatch_lna in out vdd vss
vdrawn vdd drawn 0
vfingers vdd fingers 0
XDRAWN drawn in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 m=1
XF1 fingers in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XF2 fingers in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XF3 fingers in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XF4 fingers in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
