* two-level stand-in block for the operating-point tests
.subckt inner port vdd vss
XM7 port port vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XR5 port vss vss sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1
.ends
.subckt chimatch_lna in out vdd vss
XM1 vdd vdd vss vss sky130_fd_pr__nfet_01v8
+ L=0.15 W=1 nf=1 m=1
Xai node vdd vss inner
.ends
