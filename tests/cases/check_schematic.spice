* stand-in schematic for the check tests: a boost device and a diode inside a subcircuit
.subckt inner port vdd vss
XM7 x x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 m=1
XM8 x port vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=2 m=1
.ends
.subckt chimatch_lna in out vdd vss
XM1 g2 g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 m=1
Xai d3 vdd vss inner
.ends
