* stand-in block for the simulation runner tests: a diode-connected nfet on the supply
.subckt chimatch_lna in out vdd vss
XM1 vdd vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XR1 in out vss sky130_fd_pr__res_high_po_5p73 L=2 mult=1 m=1
.ends
