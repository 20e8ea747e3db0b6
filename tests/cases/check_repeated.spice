* a mirror drawn as repeated instances, one device to the check
.subckt chimatch_lna in out vdd vss
XM1 g2 g1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 m=1
Xbias vdd vss bias_cgm
.ends
.subckt bias_cgm vdd vss
XMPA1 pr pr vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=1
XMPA2 pr pr vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=1
XMCA pr pr vss vss sky130_fd_pr__nfet_01v8 L=1.2 W=1.2 nf=1 m=1
.ends
