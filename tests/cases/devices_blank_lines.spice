* kit devices with blank lines, a comment and a continuation between them
.subckt chimatch_lna in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.0 nf=4 m=1

XM2 vdd in out vdd sky130_fd_pr__pfet_01v8 L=0.15
+ W=4.0 nf=2 m=1
   
* XM9 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XR1 vdd out vss sky130_fd_pr__res_high_po_5p73 L=10.0 mult=1 m=1

XC1 in out sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=8
.ends
