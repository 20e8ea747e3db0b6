v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -560 160 -560 {lab=in}
N 160 -560 500 -560 {lab=in}
N 160 -580 160 -560 {lab=in}
N 160 -690 160 -660 {lab=g1}
N 160 -660 160 -640 {lab=g1}
N 160 -660 260 -660 {lab=g1}
N 300 -770 300 -740 {lab=g2}
N 300 -740 300 -690 {lab=g2}
N 300 -740 460 -740 {lab=g2}
N 300 -660 350 -660 {lab=vss}
N 300 -630 300 -610 {lab=vss}
N 500 -850 500 -810 {lab=d2}
N 500 -810 500 -770 {lab=d2}
N 500 -810 540 -810 {lab=d2}
N 500 -710 500 -560 {lab=in}
N 500 -560 500 -530 {lab=in}
N 500 -740 550 -740 {lab=vss}
N 500 -500 550 -500 {lab=vss}
N 500 -470 500 -450 {lab=s12}
N 500 -450 500 -430 {lab=s12}
N 500 -450 540 -450 {lab=s12}
N 740 -780 740 -800 {lab=g4}
N 740 -800 860 -800 {lab=g4}
N 860 -800 1060 -800 {lab=g4}
N 860 -830 860 -800 {lab=g4}
N 740 -600 740 -620 {lab=g3}
N 740 -620 860 -620 {lab=g3}
N 860 -620 1060 -620 {lab=g3}
N 860 -640 860 -620 {lab=g3}
N 860 -730 860 -700 {lab=d3}
N 860 -730 1100 -730 {lab=d3}
N 1100 -770 1100 -730 {lab=d3}
N 1100 -730 1100 -700 {lab=d3}
N 1100 -700 1100 -650 {lab=d3}
N 1100 -700 1150 -700 {lab=d3}
N 1150 -700 1200 -700 {lab=d3}
N 1100 -830 1100 -850 {lab=vdd}
N 1100 -800 1150 -800 {lab=vdd}
N 1100 -620 1150 -620 {lab=vss}
N 1100 -590 1100 -570 {lab=vss}
N 1260 -760 1260 -780 {lab=vdd}
N 1260 -640 1260 -620 {lab=vss}
N 1500 -770 1500 -710 {lab=out}
N 1500 -710 1500 -650 {lab=out}
N 1500 -710 1640 -710 {lab=out}
N 1500 -830 1500 -850 {lab=vdd}
N 1500 -800 1550 -800 {lab=vss}
N 1500 -620 1550 -620 {lab=vss}
N 1500 -590 1500 -570 {lab=vss}
N 300 -460 300 -480 {lab=vdd}
N 300 -340 300 -320 {lab=vss}
N 760 -410 760 -380 {lab=dmp}
N 760 -380 900 -380 {lab=dmp}
N 940 -410 940 -430 {lab=vss}
N 940 -380 990 -380 {lab=vss}
N 940 -350 940 -330 {lab=vss}
C {devices/ipin.sym} 60 -560 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1640 -710 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 60 -900 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 60 -870 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 -720 2 1 {name=R7
L=tcleval($::sizes(R7.l))
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 -750 0 0 {name=p5 lab=vbn}
C {devices/lab_pin.sym} 140 -720 0 0 {name=p6 lab=vss}
C {devices/lab_wire.sym} 230 -660 0 0 {name=p7 lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -610 2 1 {name=C1
W=tcleval($::sizes(C1.w))
L=tcleval($::sizes(C1.l))
MF=tcleval($::sizes(C1.mult))
model=cap_mim_m3_1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -660 0 0 {name=M1
L=tcleval($::sizes(M1.l))
W=tcleval($::sizes(M1.w))
nf=tcleval($::sizes(M1.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 350 -660 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} 300 -610 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 -800 2 1 {name=R1
L=tcleval($::sizes(R1.l))
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -830 0 0 {name=p10 lab=vdd}
C {devices/lab_pin.sym} 280 -800 0 0 {name=p11 lab=vss}
C {devices/lab_wire.sym} 430 -740 0 0 {name=p12 lab=g2}
C {sky130_fd_pr/nfet_01v8.sym} 480 -740 0 0 {name=M2
L=tcleval($::sizes(M2.l))
W=tcleval($::sizes(M2.w))
nf=tcleval($::sizes(M2.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 550 -740 0 1 {name=p13 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 -880 2 1 {name=R3
L=tcleval($::sizes(R3.l))
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -910 0 0 {name=p14 lab=vdd}
C {devices/lab_pin.sym} 480 -880 0 0 {name=p15 lab=vss}
C {devices/lab_pin.sym} 540 -810 0 1 {name=p16 lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} 480 -500 0 0 {name=M12
L=tcleval($::sizes(M12.l))
W=tcleval($::sizes(M12.w))
nf=tcleval($::sizes(M12.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 460 -500 0 0 {name=p17 lab=vbn}
C {devices/lab_pin.sym} 550 -500 0 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} 540 -450 0 1 {name=p19 lab=s12}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 -400 2 1 {name=R12
L=tcleval($::sizes(R12.l))
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -400 0 0 {name=p44 lab=vss}
C {devices/lab_pin.sym} 500 -370 0 0 {name=p45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -750 2 1 {name=C4
W=tcleval($::sizes(C4.w))
L=tcleval($::sizes(C4.l))
MF=tcleval($::sizes(C4.mult))
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 740 -720 0 0 {name=p20 lab=in}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 -860 2 1 {name=R8
L=tcleval($::sizes(R8.l))
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -890 0 0 {name=p21 lab=vbp}
C {devices/lab_pin.sym} 840 -860 0 0 {name=p22 lab=vss}
C {devices/lab_wire.sym} 1030 -800 0 0 {name=p23 lab=g4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -570 2 1 {name=C3
W=tcleval($::sizes(C3.w))
L=tcleval($::sizes(C3.l))
MF=tcleval($::sizes(C3.mult))
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 740 -540 0 0 {name=p24 lab=in}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 -670 2 1 {name=R4
L=tcleval($::sizes(R4.l))
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -670 0 0 {name=p25 lab=vss}
C {devices/lab_wire.sym} 1030 -620 0 0 {name=p26 lab=g3}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -800 0 0 {name=M4
L=tcleval($::sizes(M4.l))
W=tcleval($::sizes(M4.w))
nf=tcleval($::sizes(M4.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -850 0 1 {name=p27 lab=vdd}
C {devices/lab_pin.sym} 1150 -800 0 1 {name=p28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -620 0 0 {name=M3
L=tcleval($::sizes(M3.l))
W=tcleval($::sizes(M3.w))
nf=tcleval($::sizes(M3.nf))
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1150 -620 0 1 {name=p29 lab=vss}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=p30 lab=vss}
C {devices/lab_wire.sym} 1150 -700 0 0 {name=p31 lab=d3}
C {active_inductor.sym} 1260 -700 0 0 {name=Xai}
C {devices/lab_pin.sym} 1260 -780 0 1 {name=p32 lab=vdd}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=p33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -800 0 0 {name=M6
L=tcleval($::sizes(M6.l))
W=tcleval($::sizes(M6.w))
nf=tcleval($::sizes(M6.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1500 -850 0 1 {name=p34 lab=vdd}
C {devices/lab_pin.sym} 1460 -800 0 0 {name=p35 lab=d2}
C {devices/lab_pin.sym} 1550 -800 0 1 {name=p36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -620 0 0 {name=M5
L=tcleval($::sizes(M5.l))
W=tcleval($::sizes(M5.w))
nf=tcleval($::sizes(M5.nf))
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -620 0 0 {name=p37 lab=d3}
C {devices/lab_pin.sym} 1550 -620 0 1 {name=p38 lab=vss}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=p39 lab=vss}
C {bias_cgm.sym} 300 -400 0 0 {name=Xbias}
C {devices/lab_pin.sym} 380 -420 0 1 {name=p40 lab=vbn}
C {devices/lab_pin.sym} 380 -380 0 1 {name=p41 lab=vbp}
C {devices/lab_pin.sym} 300 -480 0 1 {name=p42 lab=vdd}
C {devices/lab_pin.sym} 300 -320 0 1 {name=p43 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 760 -440 2 1 {name=RDAMP
W=tcleval($::sizes(RDAMP.w))
L=tcleval($::sizes(RDAMP.l))
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -470 0 0 {name=p46 lab=vdd}
C {devices/lab_wire.sym} 870 -380 0 0 {name=p47 lab=dmp}
C {sky130_fd_pr/nfet_01v8.sym} 920 -380 0 0 {name=MDEC
L=tcleval($::sizes(MDEC.l))
W=tcleval($::sizes(MDEC.w))
nf=tcleval($::sizes(MDEC.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 940 -430 0 1 {name=p48 lab=vss}
C {devices/lab_pin.sym} 990 -380 0 1 {name=p49 lab=vss}
C {devices/lab_pin.sym} 940 -330 0 1 {name=p50 lab=vss}
