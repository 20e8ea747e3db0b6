* chimatch_lna first cut, devices, nets and models without sizes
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
Xbias  vbn vbp vdd vss  bias_simple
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

.subckt bias_simple vbn vbp vdd vss
XRREFN vdd  nb  vss       sky130_fd_pr__res_xhigh_po_0p69
XMREFN nb   nb  vss vss   sky130_fd_pr__nfet_01v8
XRFN   nb   vbn vss       sky130_fd_pr__res_xhigh_po_0p35
XCFN   vbn  vss           sky130_fd_pr__cap_mim_m3_1
XMREFP pb   pb  vdd vdd   sky130_fd_pr__pfet_01v8
XRREFP pb   vss vss       sky130_fd_pr__res_xhigh_po_0p69
XRFP   pb   vbp vss       sky130_fd_pr__res_xhigh_po_0p35
XCFP   vbp  vdd           sky130_fd_pr__cap_mim_m3_1
.ends
