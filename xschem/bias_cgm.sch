v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -530 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 80 -500 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 80 -470 0 0 {name=p4 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MCA
L=tcleval($::sizes(MCA.l))
W=tcleval($::sizes(MCA.w))
nf=tcleval($::sizes(MCA.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=p5 lab=nr}
C {devices/lab_pin.sym} 180 -300 0 0 {name=p6 lab=nr}
C {devices/lab_pin.sym} 220 -270 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MCB1
L=tcleval($::sizes(MCB.l))
W=tcleval($::sizes(MCB.w))
nf=tcleval($::sizes(MCB.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=p9 lab=pr}
C {devices/lab_pin.sym} 380 -300 0 0 {name=p10 lab=nr}
C {devices/lab_pin.sym} 420 -270 0 1 {name=p11 lab=ns}
C {devices/lab_pin.sym} 420 -300 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MCB2
L=tcleval($::sizes(MCB.l))
W=tcleval($::sizes(MCB.w))
nf=tcleval($::sizes(MCB.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=p13 lab=pr}
C {devices/lab_pin.sym} 580 -300 0 0 {name=p14 lab=nr}
C {devices/lab_pin.sym} 620 -270 0 1 {name=p15 lab=ns}
C {devices/lab_pin.sym} 620 -300 0 1 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MCB3
L=tcleval($::sizes(MCB.l))
W=tcleval($::sizes(MCB.w))
nf=tcleval($::sizes(MCB.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=p17 lab=pr}
C {devices/lab_pin.sym} 780 -300 0 0 {name=p18 lab=nr}
C {devices/lab_pin.sym} 820 -270 0 1 {name=p19 lab=ns}
C {devices/lab_pin.sym} 820 -300 0 1 {name=p20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MCB4
L=tcleval($::sizes(MCB.l))
W=tcleval($::sizes(MCB.w))
nf=tcleval($::sizes(MCB.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=p21 lab=pr}
C {devices/lab_pin.sym} 980 -300 0 0 {name=p22 lab=nr}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=p23 lab=ns}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=p24 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 -300 0 0 {name=RREFX
L=tcleval($::sizes(RREFX.l))
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=p25 lab=ns}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=p26 lab=nh}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=p27 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 -300 0 0 {name=RREFH
L=tcleval($::sizes(RREFH.l))
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=p28 lab=nh}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=p29 lab=vss}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=p30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MPA1
L=tcleval($::sizes(MPA.l))
W=tcleval($::sizes(MPA.w))
nf=tcleval($::sizes(MPA.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=p31 lab=pr}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=p32 lab=pr}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=p33 lab=vdd}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=p34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPA2
L=tcleval($::sizes(MPA.l))
W=tcleval($::sizes(MPA.w))
nf=tcleval($::sizes(MPA.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=p35 lab=pr}
C {devices/lab_pin.sym} 180 -100 0 0 {name=p36 lab=pr}
C {devices/lab_pin.sym} 220 -130 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 1 {name=p38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPA3
L=tcleval($::sizes(MPA.l))
W=tcleval($::sizes(MPA.w))
nf=tcleval($::sizes(MPA.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=p39 lab=pr}
C {devices/lab_pin.sym} 380 -100 0 0 {name=p40 lab=pr}
C {devices/lab_pin.sym} 420 -130 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 420 -100 0 1 {name=p42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPA4
L=tcleval($::sizes(MPA.l))
W=tcleval($::sizes(MPA.w))
nf=tcleval($::sizes(MPA.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=p43 lab=pr}
C {devices/lab_pin.sym} 580 -100 0 0 {name=p44 lab=pr}
C {devices/lab_pin.sym} 620 -130 0 1 {name=p45 lab=vdd}
C {devices/lab_pin.sym} 620 -100 0 1 {name=p46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPB1
L=tcleval($::sizes(MPB.l))
W=tcleval($::sizes(MPB.w))
nf=tcleval($::sizes(MPB.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=p47 lab=nr}
C {devices/lab_pin.sym} 780 -100 0 0 {name=p48 lab=pr}
C {devices/lab_pin.sym} 820 -130 0 1 {name=p49 lab=vdd}
C {devices/lab_pin.sym} 820 -100 0 1 {name=p50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPB2
L=tcleval($::sizes(MPB.l))
W=tcleval($::sizes(MPB.w))
nf=tcleval($::sizes(MPB.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=p51 lab=nr}
C {devices/lab_pin.sym} 980 -100 0 0 {name=p52 lab=pr}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=p53 lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=p54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPB3
L=tcleval($::sizes(MPB.l))
W=tcleval($::sizes(MPB.w))
nf=tcleval($::sizes(MPB.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=p55 lab=nr}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=p56 lab=pr}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=p57 lab=vdd}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=p58 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MPB4
L=tcleval($::sizes(MPB.l))
W=tcleval($::sizes(MPB.w))
nf=tcleval($::sizes(MPB.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=p59 lab=nr}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=p60 lab=pr}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=p61 lab=vdd}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=p62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MSG
L=tcleval($::sizes(MSG.l))
W=tcleval($::sizes(MSG.w))
nf=tcleval($::sizes(MSG.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=p63 lab=su}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=p64 lab=nr}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=p65 lab=vdd}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=p66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MSD
L=tcleval($::sizes(MSD.l))
W=tcleval($::sizes(MSD.w))
nf=tcleval($::sizes(MSD.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=p67 lab=su}
C {devices/lab_pin.sym} 180 100 0 0 {name=p68 lab=nr}
C {devices/lab_pin.sym} 220 130 0 1 {name=p69 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=p70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MSU
L=tcleval($::sizes(MSU.l))
W=tcleval($::sizes(MSU.w))
nf=tcleval($::sizes(MSU.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=p71 lab=pr}
C {devices/lab_pin.sym} 380 100 0 0 {name=p72 lab=su}
C {devices/lab_pin.sym} 420 130 0 1 {name=p73 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=p74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPN1
L=tcleval($::sizes(MPN.l))
W=tcleval($::sizes(MPN.w))
nf=tcleval($::sizes(MPN.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=p75 lab=nb}
C {devices/lab_pin.sym} 580 100 0 0 {name=p76 lab=pr}
C {devices/lab_pin.sym} 620 70 0 1 {name=p77 lab=vdd}
C {devices/lab_pin.sym} 620 100 0 1 {name=p78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPN2
L=tcleval($::sizes(MPN.l))
W=tcleval($::sizes(MPN.w))
nf=tcleval($::sizes(MPN.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=p79 lab=nb}
C {devices/lab_pin.sym} 780 100 0 0 {name=p80 lab=pr}
C {devices/lab_pin.sym} 820 70 0 1 {name=p81 lab=vdd}
C {devices/lab_pin.sym} 820 100 0 1 {name=p82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPN3
L=tcleval($::sizes(MPN.l))
W=tcleval($::sizes(MPN.w))
nf=tcleval($::sizes(MPN.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=p83 lab=nb}
C {devices/lab_pin.sym} 980 100 0 0 {name=p84 lab=pr}
C {devices/lab_pin.sym} 1020 70 0 1 {name=p85 lab=vdd}
C {devices/lab_pin.sym} 1020 100 0 1 {name=p86 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPN4
L=tcleval($::sizes(MPN.l))
W=tcleval($::sizes(MPN.w))
nf=tcleval($::sizes(MPN.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=p87 lab=nb}
C {devices/lab_pin.sym} 1180 100 0 0 {name=p88 lab=pr}
C {devices/lab_pin.sym} 1220 70 0 1 {name=p89 lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 1 {name=p90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MON
L=tcleval($::sizes(MON.l))
W=tcleval($::sizes(MON.w))
nf=tcleval($::sizes(MON.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=p91 lab=nb}
C {devices/lab_pin.sym} 1380 100 0 0 {name=p92 lab=nb}
C {devices/lab_pin.sym} 1420 130 0 1 {name=p93 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=p94 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 100 0 0 {name=RFN
L=tcleval($::sizes(RFN.l))
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 70 0 1 {name=p95 lab=nb}
C {devices/lab_pin.sym} 1600 130 0 1 {name=p96 lab=vbn}
C {devices/lab_pin.sym} 1580 100 0 0 {name=p97 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CFN
W=tcleval($::sizes(CFN.w))
L=tcleval($::sizes(CFN.l))
MF=tcleval($::sizes(CFN.mult))
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 1 {name=p98 lab=vbn}
C {devices/lab_pin.sym} 200 330 0 1 {name=p99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNP
L=tcleval($::sizes(MNP.l))
W=tcleval($::sizes(MNP.w))
nf=tcleval($::sizes(MNP.nf))
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=p100 lab=pb}
C {devices/lab_pin.sym} 380 300 0 0 {name=p101 lab=nr}
C {devices/lab_pin.sym} 420 330 0 1 {name=p102 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=p103 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 300 0 0 {name=RP
L=tcleval($::sizes(RP.l))
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 270 0 1 {name=p104 lab=pb}
C {devices/lab_pin.sym} 600 330 0 1 {name=p105 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=p106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MOP
L=tcleval($::sizes(MOP.l))
W=tcleval($::sizes(MOP.w))
nf=tcleval($::sizes(MOP.nf))
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=p107 lab=pb}
C {devices/lab_pin.sym} 780 300 0 0 {name=p108 lab=pb}
C {devices/lab_pin.sym} 820 270 0 1 {name=p109 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=p110 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 300 0 0 {name=RFP
L=tcleval($::sizes(RFP.l))
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 270 0 1 {name=p111 lab=pb}
C {devices/lab_pin.sym} 1000 330 0 1 {name=p112 lab=vbp}
C {devices/lab_pin.sym} 980 300 0 0 {name=p113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CFP
W=tcleval($::sizes(CFP.w))
L=tcleval($::sizes(CFP.l))
MF=tcleval($::sizes(CFP.mult))
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=p114 lab=vbp}
C {devices/lab_pin.sym} 1200 330 0 1 {name=p115 lab=vdd}
