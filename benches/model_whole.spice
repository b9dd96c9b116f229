* Aitenna whole circuit for the model comparison: top level from the fixture pin to the mixer inputs

.include spice/aitenna.spice
.include benches/source.spice
.include benches/mixer.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource emf 0 dc 0 ac 1
xsource emf pin rfin 0 aitenna_source
xdut rfin outp outn en vdd 0 aitenna
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input
