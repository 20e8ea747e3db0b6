* one-port case of active_inductor
vsupply vdd 0 {vdd}
vport port 0 dc 0.68 ac 1
xai port vdd 0 active_inductor
.control
op
let port_current = -i(vport)
print port_current
let v_s9 = v(xai.s9)
print v_s9
let v_y = v(xai.y)
print v_y
let v_z = v(xai.z)
print v_z
let cx = @c.xai.xcx.c1[capacitance]
print cx
let m7_id = @m.xai.xm7.msky130_fd_pr__pfet_01v8[id]
print m7_id
let m7_gm = @m.xai.xm7.msky130_fd_pr__pfet_01v8[gm]
print m7_gm
let m7_gmbs = @m.xai.xm7.msky130_fd_pr__pfet_01v8[gmbs]
print m7_gmbs
let m7_gds = @m.xai.xm7.msky130_fd_pr__pfet_01v8[gds]
print m7_gds
let m7_cgs = @m.xai.xm7.msky130_fd_pr__pfet_01v8[cgs]
print m7_cgs
let m7_cgd = @m.xai.xm7.msky130_fd_pr__pfet_01v8[cgd]
print m7_cgd
let m7_cgb = @m.xai.xm7.msky130_fd_pr__pfet_01v8[cgb]
print m7_cgb
let m7_cdb = @m.xai.xm7.msky130_fd_pr__pfet_01v8[cdb]
print m7_cdb
let m7_cgso = @m.xai.xm7.msky130_fd_pr__pfet_01v8[cgso]
print m7_cgso
let m7_cgdo = @m.xai.xm7.msky130_fd_pr__pfet_01v8[cgdo]
print m7_cgdo
let m7_capbd = @m.xai.xm7.msky130_fd_pr__pfet_01v8[capbd]
print m7_capbd
let m8_id = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[id]
print m8_id
let m8_gm = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[gm]
print m8_gm
let m8_gmbs = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[gmbs]
print m8_gmbs
let m8_gds = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[gds]
print m8_gds
let m8_cgs = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[cgs]
print m8_cgs
let m8_cgd = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[cgd]
print m8_cgd
let m8_cgb = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[cgb]
print m8_cgb
let m8_cdb = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[cdb]
print m8_cdb
let m8_cgso = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[cgso]
print m8_cgso
let m8_cgdo = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[cgdo]
print m8_cgdo
let m8_capbd = @m.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[capbd]
print m8_capbd
let m9_id = @m.xai.xm9.msky130_fd_pr__nfet_01v8[id]
print m9_id
let m9_gm = @m.xai.xm9.msky130_fd_pr__nfet_01v8[gm]
print m9_gm
let m9_gmbs = @m.xai.xm9.msky130_fd_pr__nfet_01v8[gmbs]
print m9_gmbs
let m9_gds = @m.xai.xm9.msky130_fd_pr__nfet_01v8[gds]
print m9_gds
let m9_cgs = @m.xai.xm9.msky130_fd_pr__nfet_01v8[cgs]
print m9_cgs
let m9_cgd = @m.xai.xm9.msky130_fd_pr__nfet_01v8[cgd]
print m9_cgd
let m9_cgb = @m.xai.xm9.msky130_fd_pr__nfet_01v8[cgb]
print m9_cgb
let m9_cdb = @m.xai.xm9.msky130_fd_pr__nfet_01v8[cdb]
print m9_cdb
let m9_cgso = @m.xai.xm9.msky130_fd_pr__nfet_01v8[cgso]
print m9_cgso
let m9_cgdo = @m.xai.xm9.msky130_fd_pr__nfet_01v8[cgdo]
print m9_cgdo
let m9_capbd = @m.xai.xm9.msky130_fd_pr__nfet_01v8[capbd]
print m9_capbd
let m10_id = @m.xai.xm10.msky130_fd_pr__pfet_01v8[id]
print m10_id
let m10_gm = @m.xai.xm10.msky130_fd_pr__pfet_01v8[gm]
print m10_gm
let m10_gmbs = @m.xai.xm10.msky130_fd_pr__pfet_01v8[gmbs]
print m10_gmbs
let m10_gds = @m.xai.xm10.msky130_fd_pr__pfet_01v8[gds]
print m10_gds
let m10_cgs = @m.xai.xm10.msky130_fd_pr__pfet_01v8[cgs]
print m10_cgs
let m10_cgd = @m.xai.xm10.msky130_fd_pr__pfet_01v8[cgd]
print m10_cgd
let m10_cgb = @m.xai.xm10.msky130_fd_pr__pfet_01v8[cgb]
print m10_cgb
let m10_cdb = @m.xai.xm10.msky130_fd_pr__pfet_01v8[cdb]
print m10_cdb
let m10_cgso = @m.xai.xm10.msky130_fd_pr__pfet_01v8[cgso]
print m10_cgso
let m10_cgdo = @m.xai.xm10.msky130_fd_pr__pfet_01v8[cgdo]
print m10_cgdo
let m10_capbd = @m.xai.xm10.msky130_fd_pr__pfet_01v8[capbd]
print m10_capbd
let m11_id = @m.xai.xm11.msky130_fd_pr__nfet_01v8[id]
print m11_id
let m11_gm = @m.xai.xm11.msky130_fd_pr__nfet_01v8[gm]
print m11_gm
let m11_gmbs = @m.xai.xm11.msky130_fd_pr__nfet_01v8[gmbs]
print m11_gmbs
let m11_gds = @m.xai.xm11.msky130_fd_pr__nfet_01v8[gds]
print m11_gds
let m11_cgs = @m.xai.xm11.msky130_fd_pr__nfet_01v8[cgs]
print m11_cgs
let m11_cgd = @m.xai.xm11.msky130_fd_pr__nfet_01v8[cgd]
print m11_cgd
let m11_cgb = @m.xai.xm11.msky130_fd_pr__nfet_01v8[cgb]
print m11_cgb
let m11_cdb = @m.xai.xm11.msky130_fd_pr__nfet_01v8[cdb]
print m11_cdb
let m11_cgso = @m.xai.xm11.msky130_fd_pr__nfet_01v8[cgso]
print m11_cgso
let m11_cgdo = @m.xai.xm11.msky130_fd_pr__nfet_01v8[cgdo]
print m11_cgdo
let m11_capbd = @m.xai.xm11.msky130_fd_pr__nfet_01v8[capbd]
print m11_capbd
ac dec 20 10e6 6e9
let zre = real(v(port) / (-i(vport)))
let zim = imag(v(port) / (-i(vport)))
wrdata impedance.txt zre zim
.endc
.end
