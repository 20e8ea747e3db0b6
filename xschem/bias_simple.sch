v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -410 200 -390 {lab=nb}
N 200 -390 200 -370 {lab=nb}
N 200 -370 200 -330 {lab=nb}
N 160 -370 200 -370 {lab=nb}
N 160 -370 160 -300 {lab=nb}
N 200 -390 380 -390 {lab=nb}
N 380 -330 380 -290 {lab=vbn}
N 380 -290 380 -260 {lab=vbn}
N 380 -290 560 -290 {lab=vbn}
N 200 -300 250 -300 {lab=vss}
N 200 -270 200 -250 {lab=vss}
N 380 -200 380 -180 {lab=vss}
N 760 -410 760 -390 {lab=pb}
N 760 -390 760 -370 {lab=pb}
N 760 -370 760 -330 {lab=pb}
N 720 -390 760 -390 {lab=pb}
N 720 -440 720 -390 {lab=pb}
N 760 -370 940 -370 {lab=pb}
N 940 -310 940 -270 {lab=vbp}
N 940 -270 940 -240 {lab=vbp}
N 940 -270 1120 -270 {lab=vbp}
N 760 -440 810 -440 {lab=vdd}
N 760 -470 760 -490 {lab=vdd}
N 760 -270 760 -250 {lab=vss}
N 940 -180 940 -160 {lab=vdd}
C {devices/iopin.sym} 80 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -530 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 560 -290 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 1120 -270 0 0 {name=p4 lab=vbp}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 -440 2 1 {name=RREFN
L=tcleval($::sizes(RREFN.l))
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -470 0 0 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 180 -440 0 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} 160 -370 0 0 {name=p7 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=MREFN
L=tcleval($::sizes(MREFN.l))
W=tcleval($::sizes(MREFN.w))
nf=tcleval($::sizes(MREFN.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 250 -300 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} 200 -250 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 -360 2 1 {name=RFN
L=tcleval($::sizes(RFN.l))
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -230 0 0 {name=CFN
W=tcleval($::sizes(CFN.w))
L=tcleval($::sizes(CFN.l))
MF=tcleval($::sizes(CFN.mult))
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 380 -180 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 -440 0 0 {name=MREFP
L=tcleval($::sizes(MREFP.l))
W=tcleval($::sizes(MREFP.w))
nf=tcleval($::sizes(MREFP.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 810 -440 0 1 {name=p12 lab=vdd}
C {devices/lab_pin.sym} 760 -490 0 0 {name=p13 lab=vdd}
C {devices/lab_pin.sym} 720 -390 0 0 {name=p14 lab=pb}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 760 -300 2 1 {name=RREFP
L=tcleval($::sizes(RREFP.l))
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -300 0 0 {name=p15 lab=vss}
C {devices/lab_pin.sym} 760 -250 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 940 -340 2 1 {name=RFP
L=tcleval($::sizes(RFP.l))
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -340 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -210 0 0 {name=CFP
W=tcleval($::sizes(CFP.w))
L=tcleval($::sizes(CFP.l))
MF=tcleval($::sizes(CFP.mult))
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 940 -160 0 0 {name=p18 lab=vdd}
