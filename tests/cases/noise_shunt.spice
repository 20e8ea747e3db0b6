* known element in place of chimatch_lna for the noise bench: a 50 ohm shunt at in read by a noiseless buffer
.subckt chimatch_lna in out vdd vss

* returned to the board's ground (node 0), so that the ground bond wires stay out of the formula
rshunt in 0 50
ebuffer out 0 in 0 100

* inner nets that the bench probes
rtie_g1 g1 vbn 1k
rtie_vbn vbn vss 1k
rtie_g4 g4 vbp 1k
rtie_vbp vbp vdd 1k
.ends
