* chimatch_lna S-parameters, Rollett K and S21 from .ac, 50 ohm ports behind the package
.include package.sp

vsupply vdd_board 0 {vdd}
vport1 in_board 0 dc 0 ac 1 portnum 1 z0 50
vport2 out_board 0 dc 0 ac 0 portnum 2 z0 50
xpackage in_board out_board vdd_board in out vdd vss package
xdut in out vdd vss chimatch_lna

* a second copy between plain 50 ohm resistors for the .ac cross-check of S21
vsource source_ac 0 dc 0 ac 0
rsource source_ac in_board_ac 50
rload out_board_ac 0 50
xpackage_ac in_board_ac out_board_ac vdd_board in_ac out_ac vdd_ac vss_ac package
xdut_ac in_ac out_ac vdd_ac vss_ac chimatch_lna

.control
set num_threads=1

* band, 10 MHz steps
sp lin 111 0.1g 1.2g
let s11 = db(s_1_1)
let s21 = db(s_2_1)
let s22 = db(s_2_2)
let s21_min_db = vecmin(s21)
let s11_max_db = vecmax(s11)
let s22_max_db = vecmax(s22)
let s21_flatness_db = vecmax(s21) - vecmin(s21)
print s21_min_db s11_max_db s22_max_db s21_flatness_db

* spot values for chimatch check
let s11_100m_db = s11[0]
let s11_600m_db = s11[50]
let s11_1200m_db = s11[110]
let s21_100m_db = s21[0]
let s21_600m_db = s21[50]
let s21_1200m_db = s21[110]
print s11_100m_db s11_600m_db s11_1200m_db s21_100m_db s21_600m_db s21_1200m_db

* stability, 10 MHz steps
sp lin 596 50meg 6g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let lowest = k le k_min
let k_min_hz = vecmax(lowest*real(frequency))
print k_min k_min_hz

* S21 of the copy is twice the load voltage over the source's 1 V; the ports are
* silent so that only the copy is driven
alter @vport1[acmag] = 0
alter @vsource[acmag] = 1
ac lin 111 0.1g 1.2g
let s21_ac = db(2*v(out_board_ac))
let s21_ac_min_db = vecmin(s21_ac)
print s21_ac_min_db
.endc
.end
