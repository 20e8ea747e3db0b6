* chimatch_lna cancellation case: impedance at d3 with the input held at AC ground
vsupply vdd 0 {vdd}
vsource src 0 dc 0 ac 0
rsource src source 50
cblock_in source in 100n
* open at DC, so the operating point is that of the paths deck
cground in 0 1
cblock_out out load 100n
rload load 0 50
xdut in out vdd 0 chimatch_lna

.control
set num_threads=1
ac lin 111 0.1e9 1.2e9
let zd3_re_200 = real(v(xdut.d3)[10])
let zd3_im_200 = imag(v(xdut.d3)[10])
let zd3_re_600 = real(v(xdut.d3)[50])
let zd3_im_600 = imag(v(xdut.d3)[50])
let zd3_re_1200 = real(v(xdut.d3)[110])
let zd3_im_1200 = imag(v(xdut.d3)[110])
print zd3_re_200 zd3_im_200 zd3_re_600 zd3_im_600 zd3_re_1200 zd3_im_1200
.endc
.end
