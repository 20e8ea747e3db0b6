* chimatch_lna two-tone at 1.0 and 1.01 GHz for the split case
.param pdbm=-40
.param vpk={sqrt(8*50*1e-3*10**(pdbm/10))}

vsupply vdd 0 {vdd}
vtone1 src 0 dc 0 sin(0 {vpk} 1.0g)
vtone2 src2 src dc 0 sin(0 {vpk} 1.01g)
rsource src2 in_board 50
cblock_in in_board in 100n
cblock_out out out_board 100n
rload out_board 0 50
xdut in out vdd 0 chimatch_lna

.options reltol=1e-4
.save v(in) v(out_board) v(xdut.d2) v(xdut.d3)
.tran 2p 130n 0 2p

.control
run
linearize v(in) v(out_board) v(xdut.d2) v(xdut.d3)
let t = time
let window = (t gt 29.999e-9) & (t lt 129.999e-9)
let share = mean(window)
let vin = v(in)
let vout = v(out_board)
let vd2 = v(xdut.d2)
let vd3 = v(xdut.d3)
let ci = mean(window*vin*cos(2*pi*1.0e9*t))/share
let si = mean(window*vin*sin(2*pi*1.0e9*t))/share
let c2 = mean(window*vd2*cos(2*pi*1.0e9*t))/share
let s2 = mean(window*vd2*sin(2*pi*1.0e9*t))/share
let c3 = mean(window*vd3*cos(2*pi*1.0e9*t))/share
let s3 = mean(window*vd3*sin(2*pi*1.0e9*t))/share
let c1 = mean(window*vout*cos(2*pi*1.0e9*t))/share
let s1 = mean(window*vout*sin(2*pi*1.0e9*t))/share
let cm = mean(window*vout*cos(2*pi*0.99e9*t))/share
let sm = mean(window*vout*sin(2*pi*0.99e9*t))/share
let fund_dbm = 10*log10(2*(c1^2+s1^2)/50/1e-3)
let im3_dbm = 10*log10(2*(cm^2+sm^2)/50/1e-3)
let iip3_dbm = -40 + (fund_dbm - im3_dbm)/2
let gain_cg = sqrt((c2^2+s2^2)/(ci^2+si^2))
let gain_cs = sqrt((c3^2+s3^2)/(ci^2+si^2))
print fund_dbm im3_dbm iip3_dbm gain_cg gain_cs
.endc
.end
