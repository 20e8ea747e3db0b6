* what xschem writes when a tcleval( fails
.subckt chimatch_lna in out vdd vss
XM2 out in vss vss sky130_fd_pr__nfet_01v8 L=?
.ends
