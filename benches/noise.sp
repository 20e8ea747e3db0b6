* chimatch_lna noise figure, 50 ohm source referred to 290 K, behind the package
.include package.sp

vsupply vdd_board 0 {vdd}
vsource src 0 dc 0 ac 1
rsource src in_board 50
rload out_board 0 50
xpackage in_board out_board vdd_board in out vdd vss package
xdut in out vdd vss chimatch_lna

* bias network probes and test currents
* The extracted block numbers its devices, so the bias network's noise is found by
* node. A 1 Tohm probe beside R7 (g1 to vbn), R8 (g4 to vbp) or the cell's output
* (vbn to vss, vbp to vdd) has the transfer of that noise current to out_board, so
* its output noise times Rprobe G is the current's share, with G from a 1 Hz test
* current across the same nodes. The cell thus counts as the thermal noise of its
* output conductance, without its transistors' excess noise or that of its supply
* currents.
rprobe_g1 xdut.g1 xdut.vbn 1e12
rprobe_g4 xdut.g4 xdut.vbp 1e12
rprobe_vbn xdut.vbn vss 1e12
rprobe_vbp xdut.vbp vdd 1e12
itest_g1 xdut.vbn xdut.g1 dc 0 ac 0
itest_g4 xdut.vbp xdut.g4 dc 0 ac 0
itest_vbn vss xdut.vbn dc 0 ac 0
itest_vbp vdd xdut.vbp dc 0 ac 0

.control
set num_threads=1

* source resistor at 290 K
* ngspice takes a resistor's instance temp as a rise on 300.15 K, so the source gets
* dtemp from the circuit temperature, which reads -273.15 until an analysis has run
op
let circuit = @rsource[temp]
alter @rsource[dtemp] = 16.85 - circuit

* bias network conductances
alter @vsource[acmag] = 0
alter @itest_g1[acmag] = 1
alter @itest_g4[acmag] = 1
alter @itest_vbn[acmag] = 1
alter @itest_vbp[acmag] = 1
ac lin 1 1 1
set tested = $curplot
let g_g1 = 1/real(v(xdut.g1) - v(xdut.vbn))
let g_g4 = 1/real(v(xdut.g4) - v(xdut.vbp))
let g_vbn = 1/real(v(xdut.vbn) - v(vss))
let g_vbp = 1/real(v(xdut.vbp) - v(vdd))
alter @itest_g1[acmag] = 0
alter @itest_g4[acmag] = 0
alter @itest_vbn[acmag] = 0
alter @itest_vbp[acmag] = 0
alter @vsource[acmag] = 1

* noise figure
noise v(out_board) vsource lin 111 0.1e9 1.2e9 1
setplot previous
let probes = onoise_rprobe_g1^2 + onoise_rprobe_g4^2 + onoise_rprobe_vbn^2 + onoise_rprobe_vbp^2
let total = onoise_spectrum^2 - probes
let nf = 10*log10(total/onoise_rsource^2)
let band = frequency ge 0.2e9
let nf_band = nf*band - 100*(1 - band)
let nf_max_db = vecmax(nf_band)
let nf_full_max_db = vecmax(nf)
let nf_100m_db = nf[0]
let nf_200m_db = nf[10]
let nf_600m_db = nf[50]
let nf_1200m_db = nf[110]
print nf_max_db nf_full_max_db nf_100m_db nf_200m_db nf_600m_db nf_1200m_db

* bias network share
let rprobe = @rprobe_g1[resistance]
let bias = rprobe*({$tested}.g_g1*onoise_rprobe_g1^2 + {$tested}.g_g4*onoise_rprobe_g4^2
+ + {$tested}.g_vbn*onoise_rprobe_vbn^2 + {$tested}.g_vbp*onoise_rprobe_vbp^2)
let nf_quiet = 10*log10((total - bias)/onoise_rsource^2)
let bias_nf_delta_db = vecmax(nf - nf_quiet)
print bias_nf_delta_db
.endc
.end
