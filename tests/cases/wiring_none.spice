* extracted netlist without wiring capacitors
.subckt chimatch_lna in out vdd vss
X0 d2 g2 in vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends chimatch_lna
