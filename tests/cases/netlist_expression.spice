* the simulation form of the kit symbols, which LVS does not take
.subckt chimatch_lna in out vdd vss
XR1 vdd out vss sky130_fd_pr__res_high_po_5p73 L=10.0 mult=1 m='2*1'
.ends
