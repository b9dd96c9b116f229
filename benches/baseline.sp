Aitenna noise figure against the common-gate baseline

.include benches/leaves.spice
.include benches/source.spice
.include benches/mixer.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

* balun-LNA read differentially
vlna emf 0 dc 0 ac 1
xsource emf pin rfin 0 aitenna_source
xlna rfin rfin outp outn en vdd 0 aitenna_leaves
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input

* baseline with the CS input on vss, read single-ended at the CG output
vbase bemf 0 dc 0 ac 1
xbsource bemf bpin brfin 0 aitenna_source
xbase brfin 0 boutp boutn en vdd 0 aitenna_leaves
xbloadp boutp vdd 0 aitenna_mixer_input
xbloadn boutn vdd 0 aitenna_mixer_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

noise v(outp, outn) vlna lin 21 400e6 600e6
setplot noise1
wrdata lna.dat inoise_spectrum
noise v(boutp) vbase lin 21 400e6 600e6
setplot noise3
wrdata baseline.dat inoise_spectrum
.endc
.end
