v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 -380 360 -380 {lab=port}
N 400 -510 400 -470 {lab=x}
N 400 -470 400 -410 {lab=x}
N 220 -470 360 -470 {lab=x}
N 360 -470 400 -470 {lab=x}
N 360 -540 360 -470 {lab=x}
N 400 -570 400 -590 {lab=vdd}
N 400 -540 450 -540 {lab=vdd}
N 400 -380 450 -380 {lab=vss}
N 400 -350 400 -330 {lab=vss}
N 220 -530 220 -550 {lab=vdd}
N 620 -510 620 -495 {lab=y}
N 620 -495 620 -480 {lab=y}
N 580 -495 620 -495 {lab=y}
N 620 -420 620 -390 {lab=z}
N 620 -390 620 -370 {lab=z}
N 580 -390 620 -390 {lab=z}
N 580 -390 580 -340 {lab=z}
N 620 -570 620 -590 {lab=vdd}
N 620 -540 670 -540 {lab=vdd}
N 620 -340 670 -340 {lab=vss}
N 620 -310 620 -290 {lab=vss}
N 840 -450 840 -470 {lab=port}
N 840 -390 840 -375 {lab=s9}
N 840 -375 840 -360 {lab=s9}
N 800 -375 840 -375 {lab=s9}
N 840 -420 890 -420 {lab=vss}
N 840 -300 840 -280 {lab=vss}
C {devices/iopin.sym} 80 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -610 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 80 -380 0 1 {name=p3 lab=port}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -500 2 1 {name=CX
W=tcleval($::sizes(CX.w))
L=tcleval($::sizes(CX.l))
MF=tcleval($::sizes(CX.mult))
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 220 -550 0 0 {name=p4 lab=vdd}
C {devices/lab_pin.sym} 220 -470 0 0 {name=p5 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 380 -540 0 0 {name=M7
L=tcleval($::sizes(M7.l))
W=tcleval($::sizes(M7.w))
nf=tcleval($::sizes(M7.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 400 -590 0 0 {name=p6 lab=vdd}
C {devices/lab_pin.sym} 450 -540 0 1 {name=p7 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -380 0 0 {name=M8
L=tcleval($::sizes(M8.l))
W=tcleval($::sizes(M8.w))
nf=tcleval($::sizes(M8.nf))
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 450 -380 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} 400 -330 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -540 0 0 {name=M10
L=tcleval($::sizes(M10.l))
W=tcleval($::sizes(M10.w))
nf=tcleval($::sizes(M10.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 -540 0 0 {name=p10 lab=x}
C {devices/lab_pin.sym} 620 -590 0 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} 670 -540 0 1 {name=p12 lab=vdd}
C {devices/lab_pin.sym} 580 -495 0 0 {name=p13 lab=y}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 -450 2 1 {name=R6
L=tcleval($::sizes(R6.l))
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -450 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -340 0 0 {name=M11
L=tcleval($::sizes(M11.l))
W=tcleval($::sizes(M11.w))
nf=tcleval($::sizes(M11.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 -390 0 0 {name=p15 lab=z}
C {devices/lab_pin.sym} 670 -340 0 1 {name=p16 lab=vss}
C {devices/lab_pin.sym} 620 -290 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -420 0 0 {name=M9
L=tcleval($::sizes(M9.l))
W=tcleval($::sizes(M9.w))
nf=tcleval($::sizes(M9.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 -470 0 0 {name=p18 lab=port}
C {devices/lab_pin.sym} 800 -420 0 0 {name=p19 lab=y}
C {devices/lab_pin.sym} 890 -420 0 1 {name=p20 lab=vss}
C {devices/lab_pin.sym} 800 -375 0 0 {name=p21 lab=s9}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 -330 2 1 {name=R5
L=tcleval($::sizes(R5.l))
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 -330 0 0 {name=p22 lab=vss}
C {devices/lab_pin.sym} 840 -280 0 0 {name=p23 lab=vss}
