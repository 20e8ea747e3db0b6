* small netlist in the form that netlist.sh writes
.subckt chimatch_lna in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.0 nf=4 m=1
XR1 vdd out vss sky130_fd_pr__res_high_po_5p73 L=10.0 mult=1 m=1
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=2.5e1 L=25. m=8
Xbias vdd vss bias_simple
.ends
.subckt bias_simple vdd vss
XMREFN vdd vdd vss vss sky130_fd_pr__nfet_01v8
+ L=0.15 W=2.0 nf=1 m=1
.ends
