* stand-in block without a transistor
.subckt chimatch_lna in out vdd vss
XR1 in out vss sky130_fd_pr__res_high_po_5p73 L=2 mult=1 m=1
.ends
