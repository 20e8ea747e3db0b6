* chimatch_lna two-tone, tones at 1.0 and 1.01 GHz at -45 and -40 dBm each, behind the package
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

* 30 ns settle, then a 100 ns window that holds whole periods of both tones and of IM3;
* its edges sit between grid points because linearize puts the 30 ns point a hair early
.options reltol=1e-4
.save v(in) v(out_board)
.tran 2p 130n 0 2p

.control
set num_threads=1

* one transient a level; tone and IM3 (0.99 GHz) read by Fourier sums over the window
foreach level -45 -40
  alterparam pdbm = $level
  reset
  run
  linearize v(out_board)
  let t = time
  let window = (t gt 29.999e-9) & (t lt 129.999e-9)
  let share = mean(window)
  let vout = v(out_board)
  let c1 = mean(window*vout*cos(2*pi*1.0e9*t))/share
  let s1 = mean(window*vout*sin(2*pi*1.0e9*t))/share
  let c3 = mean(window*vout*cos(2*pi*0.99e9*t))/share
  let s3 = mean(window*vout*sin(2*pi*0.99e9*t))/share
  let fund = 10*log10(2*(c1^2+s1^2)/50/1e-3)
  let im3 = 10*log10(2*(c3^2+s3^2)/50/1e-3)
  set fund_at = "$&fund"
  set im3_at = "$&im3"
  if $level eq -45
    set fund_low = $fund_at
    set im3_low = $im3_at
  end
end

* the upper level's intercept, and the crossing of the lines through both levels
let fund_dbm = $fund_at
let im3_dbm = $im3_at
let fund_low_dbm = $fund_low
let im3_low_dbm = $im3_low
let iip3_dbm = -40 + (fund_dbm - im3_dbm)/2
let fund_slope = (fund_dbm - fund_low_dbm)/5
let im3_slope = (im3_dbm - im3_low_dbm)/5
let iip3_slope_dbm = -40 + (fund_dbm - im3_dbm)/(im3_slope - fund_slope)
echo "fund_dbm = $&fund_dbm"
echo "im3_dbm = $&im3_dbm"
echo "fund_low_dbm = $&fund_low_dbm"
echo "im3_low_dbm = $&im3_low_dbm"
echo "fund_slope = $&fund_slope"
echo "im3_slope = $&im3_slope"
echo "iip3_dbm = $&iip3_dbm"
echo "iip3_slope_dbm = $&iip3_slope_dbm"
.endc
.end
