* chimatch_lna S-parameters and Rollett K (draft), 50 ohm ports on the board side

vsupply vdd_board 0 {vdd}
vport1 in_board 0 dc 0 ac 1 portnum 1 z0 50
vport2 out_board 0 dc 0 ac 0 portnum 2 z0 50
cblock_in in_board in_wire 100n
cblock_out out_wire out_board 100n

* package: 1 nH and 0.1 ohm bond wire per pin, 150 fF pad, two wires on each supply
lbond_in in_wire in_bond 1n
rbond_in in_bond in 0.1
cpad_in in 0 150f
lbond_out out out_bond 1n
rbond_out out_bond out_wire 0.1
cpad_out out 0 150f
lbond_vdd vdd_board vdd_bond 0.5n
rbond_vdd vdd_bond vdd 0.05
lbond_vss vss vss_bond 0.5n
rbond_vss vss_bond 0 0.05

xdut in out vdd vss chimatch_lna

.control
set num_threads=1

* spot values on a 0.1 GHz grid
sp lin 12 0.1g 1.2g
let s11 = db(s_1_1)
let s21 = db(s_2_1)
let s11_100m_db = s11[0]
let s11_600m_db = s11[5]
let s11_1200m_db = s11[11]
let s21_100m_db = s21[0]
let s21_600m_db = s21[5]
let s21_1200m_db = s21[11]
print s11_100m_db s11_600m_db s11_1200m_db s21_100m_db s21_600m_db s21_1200m_db

* stability
sp lin 596 50meg 6g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let lowest = k le k_min
let k_min_hz = vecmax(lowest*real(frequency))
print k_min k_min_hz
.endc
.end
