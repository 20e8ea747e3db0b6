* extracted netlist for the wiring case of tests/response.test
.subckt chimatch_lna in out vdd vss
X0 d2 g2 in vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 in g3 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 d2 d3 1f
Cw1 in g3 2e-13
Cw2 d3 vss 3.5f
Cw3 out vdd 0.25p
Cw4 in vss 40e-15
Cw5 d3 d3 9f
.ends chimatch_lna
.subckt other a b
Cw9 a in 7f
.ends other
