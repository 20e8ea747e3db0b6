* chimatch_lna bias noise case: noise that RFN puts on vbn at 0.1 GHz
vsupply vdd 0 {vdd}
vsource src 0 dc 0 ac 1
rsource src source 50
cblock_in source in 100n
cblock_out out load 100n
rload load 0 50
xdut in out vdd 0 chimatch_lna
* across RFN, for its resistance at 1 Hz
itest_rfn xdut.xbias.nb xdut.vbn dc 0 ac 0

.control
set num_threads=1

* values for the hand calculation
op
let cfn = @c.xdut.xbias.xcfn.c1[capacitance]
let gm_mon = @m.xdut.xbias.xmon.msky130_fd_pr__nfet_01v8[gm]
let gds_mon = @m.xdut.xbias.xmon.msky130_fd_pr__nfet_01v8[gds]
let r12 = @r.xdut.xr12.x0.rbody[resistance] + @r.xdut.xr12.x0.rhead[resistance]
print cfn gm_mon gds_mon r12
let gm_m12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[gm]
let gmb_m12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[gmbs]
let gds_m12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[gds]
print gm_m12 gmb_m12 gds_m12
let cgs_m12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[cgs]
let cgd_m12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[cgd]
let cgb_m12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[cgb]
let cgso_m12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[cgso]
let cgdo_m12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[cgdo]
let cgbo_m12 = @m.xdut.xm12.msky130_fd_pr__nfet_01v8[cgbo]
print cgs_m12 cgd_m12 cgb_m12 cgso_m12 cgdo_m12 cgbo_m12

alter @vsource[acmag] = 0
alter @itest_rfn[acmag] = 1
ac lin 1 1 1
let rfn = real(v(xdut.vbn) - v(xdut.xbias.nb))
print rfn
alter @itest_rfn[acmag] = 0
alter @vsource[acmag] = 1

* RFN's share of the noise at vbn
noise v(xdut.vbn) vsource lin 2 0.1e9 0.2e9 1
setplot previous
let rfn_sources = onoise_r.xdut.xbias.xrfn.x0.rend1^2 + onoise_r.xdut.xbias.xrfn.x0.rend2^2
+ + onoise_r.xdut.xbias.xrfn.x0.rrbody_2^2
let rfn_vbn = sqrt(rfn_sources[0])
let vbn_total = onoise_spectrum[0]
let frequency_vbn = frequency[0]
print rfn_vbn vbn_total frequency_vbn
.endc
.end
