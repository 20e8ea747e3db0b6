* chimatch_lna, devices, nets and models without sizes
* MOS d g s b, resistor r0 r1 body (res_generic_po r0 r1), cap_mim_m3_1 top plate then bottom plate

.subckt chimatch_lna in out vdd vss
XM1    g2  g1  vss vss  sky130_fd_pr__nfet_01v8
XM2    d2  g2  in  vss  sky130_fd_pr__nfet_01v8
XM12   in  vbn s12 vss  sky130_fd_pr__nfet_01v8
XR12   s12 vss vss      sky130_fd_pr__res_high_po_5p73
XM3    d3  g3  vss vss  sky130_fd_pr__nfet_01v8_lvt
XM4    d3  g4  vdd vdd  sky130_fd_pr__pfet_01v8
XM5    out d3  vss vss  sky130_fd_pr__nfet_01v8_lvt
XM6    vdd d2  out vss  sky130_fd_pr__nfet_01v8
XR1    vdd g2  vss      sky130_fd_pr__res_high_po_5p73
XR3    vdd d2  vss      sky130_fd_pr__res_high_po_5p73
XR4    d3  g3  vss      sky130_fd_pr__res_xhigh_po_0p35
XR7    vbn g1  vss      sky130_fd_pr__res_xhigh_po_0p35
XR8    vbp g4  vss      sky130_fd_pr__res_xhigh_po_0p35
XC1    in  g1           sky130_fd_pr__cap_mim_m3_1
XC3    in  g3           sky130_fd_pr__cap_mim_m3_1
XC4    in  g4           sky130_fd_pr__cap_mim_m3_1
XMDEC  vss dmp vss vss  sky130_fd_pr__nfet_01v8
XRDAMP vdd dmp          sky130_fd_pr__res_generic_po
Xai    d3  vdd vss      active_inductor
Xbias  vbn vbp vdd vss  bias_cgm
.ends

.subckt active_inductor port vdd vss
XM7    x    x    vdd vdd  sky130_fd_pr__pfet_01v8
XM8    x    port vss vss  sky130_fd_pr__nfet_01v8_lvt
XCX    x    vdd           sky130_fd_pr__cap_mim_m3_1
XM10   y    x    vdd vdd  sky130_fd_pr__pfet_01v8
XR6    y    z    vss      sky130_fd_pr__res_high_po_1p41
XM11   z    z    vss vss  sky130_fd_pr__nfet_01v8
XM9    port y    s9  vss  sky130_fd_pr__nfet_01v8
XR5    s9   vss  vss      sky130_fd_pr__res_high_po_1p41
.ends

.subckt bias_cgm vbn vbp vdd vss
XMCA   nr   nr  vss vss   sky130_fd_pr__nfet_01v8
XMCB1  pr   nr  ns  vss   sky130_fd_pr__nfet_01v8
XMCB2  pr   nr  ns  vss   sky130_fd_pr__nfet_01v8
XMCB3  pr   nr  ns  vss   sky130_fd_pr__nfet_01v8
XMCB4  pr   nr  ns  vss   sky130_fd_pr__nfet_01v8
XRREFX nh   ns  vss       sky130_fd_pr__res_xhigh_po_1p41
XRREFH vss  nh  vss       sky130_fd_pr__res_high_po_0p69
XMPA1  pr   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMPA2  pr   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMPA3  pr   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMPA4  pr   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMPB1  nr   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMPB2  nr   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMPB3  nr   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMPB4  nr   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMSG   su   nr  vdd vdd   sky130_fd_pr__pfet_01v8
XMSD   su   nr  vss vss   sky130_fd_pr__nfet_01v8
XMSU   pr   su  vss vss   sky130_fd_pr__nfet_01v8
XMPN1  nb   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMPN2  nb   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMPN3  nb   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMPN4  nb   pr  vdd vdd   sky130_fd_pr__pfet_01v8
XMON   nb   nb  vss vss   sky130_fd_pr__nfet_01v8
XRFN   vbn  nb  vss       sky130_fd_pr__res_xhigh_po_0p35
XCFN   vbn  vss           sky130_fd_pr__cap_mim_m3_1
XMNP   pb   nr  vss vss   sky130_fd_pr__nfet_01v8
XRP    vss  pb  vss       sky130_fd_pr__res_xhigh_po_0p35
XMOP   pb   pb  vdd vdd   sky130_fd_pr__pfet_01v8
XRFP   vbp  pb  vss       sky130_fd_pr__res_xhigh_po_0p35
XCFP   vbp  vdd           sky130_fd_pr__cap_mim_m3_1
.ends
