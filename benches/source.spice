* Input fixture: board DC block, 50 ohm source, package pin, bond wire and pad

.subckt aitenna_source emf pin rfin vss
cblock emf board 1n
* the source noise is added in the noise figure at 290 K, so the resistor is kept silent
rsource board pin 50 noisy=0
lbond pin bond 1.5n
rbond bond rfin 0.31
cpad rfin vss 0.3p
.ends aitenna_source
