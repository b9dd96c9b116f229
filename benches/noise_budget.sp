Aitenna noise budget at 500 MHz and 1 GHz on the leaf cells

.include benches/leaves.spice
.include benches/source.spice
.include benches/mixer.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource emf 0 dc 0 ac 1
xsource emf pin rfin 0 aitenna_source
xdut rfin rfin outp outn en vdd 0 aitenna_leaves
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input

.control
set num_threads=1
set filetype=ascii

* device noise at both spot frequencies, source resistor silent
noise v(outp, outn) vsource lin 2 500e6 1e9 1
setplot noise1

* write the whole plot as a raw file, because wrdata repeats the scale when given all vectors
write budget.raw
.endc
.end
