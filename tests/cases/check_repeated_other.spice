* two instances on the same nets whose names differ beyond their numbers
.subckt chimatch_lna in out vdd vss
XMPA1 pr pr vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=1
XMPB1 pr pr vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=1
.ends
