* chimatch_lna cancellation case: the block alone, ideal 50 ohm source and load
vsupply vdd 0 {vdd}
vsource src 0 dc 0 ac 1
rsource src source 50
cblock_in source in 100n
cblock_out out load 100n
rload load 0 50
xdut in out vdd 0 chimatch_lna

.control
set num_threads=1
op

* source resistor at 290 K, as in the noise bench
let circuit = @rsource[temp]
alter @rsource[dtemp] = 16.85 - circuit

let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm]
let gmb2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gmbs]
let gds2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gds]
let cbd1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[capbd]
let cgd1 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgd]) + @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgdo]
let cgs2 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[cgs]) + @m.xdut.xm2.msky130_fd_pr__nfet_01v8[cgso]
let cgd2 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[cgd]) + @m.xdut.xm2.msky130_fd_pr__nfet_01v8[cgdo]
let cgb2 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[cgb])
let cbd2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[capbd]
let gm3 = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds3 = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
let cgg3 = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[cgg]
let gm4 = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gm]
let gds4 = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gds]
let cgg4 = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[cgg]
let gm5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[gds]
let cbd5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[capbd]
let cgd5 = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let gm6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm]
let gmb6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gmbs]
let gds6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gds]
let cgs6 = abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[cgs]) + @m.xdut.xm6.msky130_fd_pr__nfet_01v8[cgso]
let cgd6 = abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[cgd]) + @m.xdut.xm6.msky130_fd_pr__nfet_01v8[cgdo]
let cbs6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[capbs]
let gm12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[gm]
let gmb12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[gmbs]
let gds12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[gds]
let gm7 = @m.xdut.xai.xm7.msky130_fd_pr__pfet_01v8[gm]
let gm8 = @m.xdut.xai.xm8.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm9 = @m.xdut.xai.xm9.msky130_fd_pr__nfet_01v8[gm]
let gm10 = @m.xdut.xai.xm10.msky130_fd_pr__pfet_01v8[gm]
let gm11 = @m.xdut.xai.xm11.msky130_fd_pr__nfet_01v8[gm]
let r1 = @r.xdut.xr1.x0.rbody[resistance] + @r.xdut.xr1.x0.rhead[resistance]
let r3 = @r.xdut.xr3.x0.rbody[resistance] + @r.xdut.xr3.x0.rhead[resistance]
let r12 = @r.xdut.xr12.x0.rbody[resistance] + @r.xdut.xr12.x0.rhead[resistance]
let c3 = @c.xdut.xc3.c1[capacitance]
let c4 = @c.xdut.xc4.c1[capacitance]
* the kit's BSIM4 reports overlap capacitances (cgso, cgdo) apart from cgs and cgd
print gm1 gds1 cbd1 cgd1 gm2 gmb2 gds2 cgs2 cgd2 cgb2 cbd2 gm3 gds3 cgg3 gm4 gds4 cgg4
print gm5 gds5 cbd5 cgd5 gm6 gmb6 gds6 cgs6 cgd6 cbs6 gm12 gmb12 gds12 r1 r3 r12 c3 c4
print gm7 gm8 gm9 gm10 gm11

let v_vdd = v(vdd)
let v_in = v(in)
let v_out = v(out)
let v_g1 = v(xdut.g1)
let v_g2 = v(xdut.g2)
let v_d2 = v(xdut.d2)
let v_g3 = v(xdut.g3)
let v_g4 = v(xdut.g4)
let v_d3 = v(xdut.d3)
let v_vbn = v(xdut.vbn)
let v_s12 = v(xdut.s12)
let v_x = v(xdut.xai.x)
let v_y = v(xdut.xai.y)
let v_z = v(xdut.xai.z)
let v_s9 = v(xdut.xai.s9)
print v_vdd v_in v_out v_g1 v_g2 v_d2 v_g3 v_g4 v_d3 v_vbn v_s12 v_x v_y v_z v_s9

* 0.1 to 1.2 GHz in 10 MHz steps: 0.2, 0.6 and 1.2 GHz are points 10, 50 and 110
ac lin 111 0.1e9 1.2e9
let gain = v(out)/v(in)
let gain_re_200 = real(gain[10])
let gain_im_200 = imag(gain[10])
let gain_re_600 = real(gain[50])
let gain_im_600 = imag(gain[50])
let gain_re_1200 = real(gain[110])
let gain_im_1200 = imag(gain[110])
let vin_re_600 = real(v(in)[50])
let vin_im_600 = imag(v(in)[50])
print gain_re_200 gain_im_200 gain_re_600 gain_im_600 gain_re_1200 gain_im_1200 vin_re_600 vin_im_600

noise v(out) vsource lin 111 0.1e9 1.2e9 1
setplot previous
let total = onoise_spectrum^2
let source = onoise_rsource^2
let m1 = onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8^2
let m2 = onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8^2
let pair = onoise.m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8^2
let output = onoise.m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8^2 + onoise_rload^2
let sink = onoise.m.xdut.xm12.msky130_fd_pr__nfet_01v8^2 + onoise_r.xdut.xr12.x0.rbody^2 + onoise_r.xdut.xr12.x0.rhead^2
let load3 = onoise_r.xdut.xr3.x0.rbody^2 + onoise_r.xdut.xr3.x0.rhead^2
let boost = onoise_r.xdut.xr1.x0.rbody^2 + onoise_r.xdut.xr1.x0.rhead^2
let ai_m7 = onoise.m.xdut.xai.xm7.msky130_fd_pr__pfet_01v8^2
let ai_m8 = onoise.m.xdut.xai.xm8.msky130_fd_pr__nfet_01v8_lvt^2
let ai_m9 = onoise.m.xdut.xai.xm9.msky130_fd_pr__nfet_01v8^2
let ai_m10 = onoise.m.xdut.xai.xm10.msky130_fd_pr__pfet_01v8^2
let ai_m11 = onoise.m.xdut.xai.xm11.msky130_fd_pr__nfet_01v8^2
let ai_r5 = onoise_r.xdut.xai.xr5.x0.rbody^2 + onoise_r.xdut.xai.xr5.x0.rhead^2
let ai_r6 = onoise_r.xdut.xai.xr6.x0.rbody^2 + onoise_r.xdut.xai.xr6.x0.rhead^2
let inductor = ai_m7 + ai_m8 + ai_m9 + ai_m10 + ai_m11 + ai_r5 + ai_r6
let nf = 10*log10(total/source)
let nf_200 = nf[10]
let nf_600 = nf[50]
let nf_1200 = nf[110]
let m2_600 = m2[50]
let m2_200 = m2[10]
let m2_1200 = m2[110]
print nf_200 nf_600 nf_1200 m2_200 m2_600 m2_1200
let f_m1 = m1/source
let f_m2 = m2/source
let f_pair = pair/source
let f_output = output/source
let f_sink = sink/source
let f_r3 = load3/source
let f_r1 = boost/source
let f_inductor = inductor/source
let f_m1_200 = f_m1[10]
let f_m1_600 = f_m1[50]
let f_m1_1200 = f_m1[110]
let f_m2_200 = f_m2[10]
let f_m2_600 = f_m2[50]
let f_m2_1200 = f_m2[110]
let f_pair_200 = f_pair[10]
let f_pair_600 = f_pair[50]
let f_pair_1200 = f_pair[110]
let f_output_200 = f_output[10]
let f_output_600 = f_output[50]
let f_output_1200 = f_output[110]
let f_sink_200 = f_sink[10]
let f_sink_600 = f_sink[50]
let f_sink_1200 = f_sink[110]
let f_r3_200 = f_r3[10]
let f_r3_600 = f_r3[50]
let f_r3_1200 = f_r3[110]
let f_r1_200 = f_r1[10]
let f_r1_600 = f_r1[50]
let f_r1_1200 = f_r1[110]
let f_inductor_200 = f_inductor[10]
let f_inductor_600 = f_inductor[50]
let f_inductor_1200 = f_inductor[110]
print f_m1_200 f_m1_600 f_m1_1200 f_m2_200 f_m2_600 f_m2_1200 f_pair_200 f_pair_600 f_pair_1200
print f_output_200 f_output_600 f_output_1200 f_sink_200 f_sink_600 f_sink_1200
print f_r3_200 f_r3_600 f_r3_1200 f_r1_200 f_r1_600 f_r1_1200 f_inductor_200 f_inductor_600 f_inductor_1200
let f_ai_m7_600 = ai_m7[50]/source[50]
let f_ai_m8_600 = ai_m8[50]/source[50]
let f_ai_m9_600 = ai_m9[50]/source[50]
let f_ai_m10_600 = ai_m10[50]/source[50]
let f_ai_m11_600 = ai_m11[50]/source[50]
let f_ai_r5_600 = ai_r5[50]/source[50]
let f_ai_r6_600 = ai_r6[50]/source[50]
print f_ai_m7_600 f_ai_m8_600 f_ai_m9_600 f_ai_m10_600 f_ai_m11_600 f_ai_r5_600 f_ai_r6_600
.endc
.end
