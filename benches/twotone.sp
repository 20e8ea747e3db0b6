* chimatch_lna two-tone, tones at 1.0 and 1.01 GHz (draft for the run-time budget)
.include package.sp
.param pdbm=-40
.param vpk={sqrt(8*50*1e-3*10**(pdbm/10))}

vsupply vdd_board 0 {vdd}
vtone1 src 0 dc 0 sin(0 {vpk} 1.0g)
vtone2 src2 src dc 0 sin(0 {vpk} 1.01g)
rsource src2 in_board 50
rload out_board 0 50
xpackage in_board out_board vdd_board in out vdd vss package
xdut in out vdd vss chimatch_lna

.options reltol=1e-4
.save v(in) v(out_board)
.tran 2p 130n 0 2p

.control
set num_threads=1
run
linearize v(out_board)
let t = time
let window = (t ge 30e-9) & (t lt 130e-9)
let share = mean(window)
let vout = v(out_board)
let c1 = mean(window*vout*cos(2*pi*1.0e9*t))/share
let s1 = mean(window*vout*sin(2*pi*1.0e9*t))/share
let c3 = mean(window*vout*cos(2*pi*0.99e9*t))/share
let s3 = mean(window*vout*sin(2*pi*0.99e9*t))/share
let p1 = 10*log10(2*(c1^2+s1^2)/50/1e-3)
let p3 = 10*log10(2*(c3^2+s3^2)/50/1e-3)
echo "fund_dbm = $&p1"
echo "im3_dbm = $&p3"
.endc
.end
