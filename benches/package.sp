* chimatch_lna package of the benches: bond wires, pads and DC blocks
* source and load are the 50 ohm board sides of in and out, supply the board's vdd,
* and the board's ground is node 0
.subckt package source load supply in out vdd vss

* in and out: 100 nF DC block, 1 nH and 0.1 ohm bond wire, 150 fF pad
cblock_in source in_wire 100n
lbond_in in_wire in_bond 1n
rbond_in in_bond in 0.1
cpad_in in 0 150f
cblock_out out_wire load 100n
lbond_out out out_bond 1n
rbond_out out_bond out_wire 0.1
cpad_out out 0 150f

* two bond wires in parallel on each supply
lbond_vdd1 supply vdd_bond1 1n
rbond_vdd1 vdd_bond1 vdd 0.1
lbond_vdd2 supply vdd_bond2 1n
rbond_vdd2 vdd_bond2 vdd 0.1
lbond_vss1 vss vss_bond1 1n
rbond_vss1 vss_bond1 0 0.1
lbond_vss2 vss vss_bond2 1n
rbond_vss2 vss_bond2 0 0.1
.ends package
