* chimatch_lna noise figure (draft), 50 ohm source referred to 290 K

vsupply vdd_board 0 {vdd}
vsource src 0 dc 0 ac 1
* the source resistor sits at 290 K, so NF needs no circuit temperature
rsource src in_board 50 temp=16.85
cblock_in in_board in_wire 100n
cblock_out out_wire out_board 100n
rload out_board 0 50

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
noise v(out_board) vsource lin 111 0.1e9 1.2e9 1
setplot noise1
let nf = 10*log10(onoise_spectrum^2/onoise_rsource^2)
let band = frequency ge 0.2e9
let nf_band = nf*band - 100*(1 - band)
let nf_max_db = vecmax(nf_band)
let nf_full_max_db = vecmax(nf)
let nf_100m_db = nf[0]
let nf_200m_db = nf[10]
let nf_600m_db = nf[50]
let nf_1200m_db = nf[110]
print nf_max_db nf_full_max_db nf_100m_db nf_200m_db nf_600m_db nf_1200m_db
.endc
.end
