* stand-in block whose output sits at half the supply
.subckt chimatch_lna in out vdd vss
XR1 vdd out vss sky130_fd_pr__res_high_po_5p73 L=2 mult=1 m=1
XR2 out vss vss sky130_fd_pr__res_high_po_5p73 L=2 mult=1 m=1
.ends
