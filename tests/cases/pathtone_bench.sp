* chimatch_lna path two-tone case, cosine-phase tones at 1.0 and 1.01 GHz
.param pdbm=-40
.param vpk={sqrt(8*50*1e-3*10**(pdbm/10))}
vsupply vdd 0 {vdd}
vtone1 src1 0 dc 0 sin(0 {vpk} 1.0g 0 0 90)
vtone2 src2 src1 dc 0 sin(0 {vpk} 1.01g 0 0 90)
* both cosines stand at their peak at t = 0, so vstart takes 2 vpk out of the operating
* point; otherwise the 100 nF blocks charge to it and the input bias drifts for microseconds
vstart src src2 pwl(0 {-2*vpk} 10p 0)
rsource src source 50
cblock_in source in 100n
cblock_out out load 100n
rload load 0 50
xdut in out vdd 0 chimatch_lna

.options reltol=1e-4
.save v(in) v(out) v(xdut.d3)
.tran 2p 130n 30n 2p

.control
set num_threads=1
run
linearize v(in) v(out) v(xdut.d3)

* 30 to 130 ns on the 2 ps grid, the last point left out: 1, 1.01, 0.99, 0.01 and 2 GHz
* all fit a whole number of periods into it
let t = time
let window = t lt 129.999e-9
let share = mean(window)
let vin = v(in)
let vout = v(out)
let vd3 = v(xdut.d3)

* phasors against exp(j 2 pi f t)
let cosine = cos(2*pi*1.0e9*t)
let sine = sin(2*pi*1.0e9*t)
let in_re = 2*mean(window*vin*cosine)/share
let in_im = -2*mean(window*vin*sine)/share
let fundamental_re = 2*mean(window*vout*cosine)/share
let fundamental_im = -2*mean(window*vout*sine)/share
let cosine = cos(2*pi*0.99e9*t)
let sine = sin(2*pi*0.99e9*t)
let im3_re = 2*mean(window*vout*cosine)/share
let im3_im = -2*mean(window*vout*sine)/share
let cosine = cos(2*pi*0.01e9*t)
let sine = sin(2*pi*0.01e9*t)
let d3_difference_re = 2*mean(window*vd3*cosine)/share
let d3_difference_im = -2*mean(window*vd3*sine)/share
let cosine = cos(2*pi*2.0e9*t)
let sine = sin(2*pi*2.0e9*t)
let d3_double_re = 2*mean(window*vd3*cosine)/share
let d3_double_im = -2*mean(window*vd3*sine)/share
let points = share*length(window)
print points
print in_re in_im fundamental_re fundamental_im im3_re im3_im
print d3_difference_re d3_difference_im d3_double_re d3_double_im
.endc
.end
