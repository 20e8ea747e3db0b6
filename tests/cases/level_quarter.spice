* stand-in block whose output sits at a quarter of the supply
.subckt chimatch_lna in out vdd vss
XR1 vdd mid vss sky130_fd_pr__res_high_po_5p73 L=2 mult=1 m=1
XR2 mid top vss sky130_fd_pr__res_high_po_5p73 L=2 mult=1 m=1
XR3 top out vss sky130_fd_pr__res_high_po_5p73 L=2 mult=1 m=1
XR4 out vss vss sky130_fd_pr__res_high_po_5p73 L=2 mult=1 m=1
.ends
