Aitenna supply power after start-up

.include spice/aitenna.spice
.include benches/source.spice
.include benches/mixer.spice

vdd vdd 0 {vdd}
venable enable 0 pulse(0 {vdd} 100n 1n 1n 1 2)
renable enable en 1k
vsource emf 0 dc 0
xsource emf pin rfin 0 aitenna_source
xdut rfin outp outn en vdd 0 aitenna
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input

* use KLU, because the extracted core's matrix solves several times faster with it; a noise bench
* keeps the default solver, since KLU breaks .noise
.option klu

.control
set num_threads=1
save vdd vdd#branch
tran 1n 8u 0 100n
meas tran supply_a avg i(vdd) from=7u to=8u
meas tran supply_v avg v(vdd) from=7u to=8u
let power_mw = -1000 * supply_a * supply_v
echo "power_mw = $&power_mw"
.endc
.end
