Aitenna noise figure at the differential output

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* input-referred noise, source resistor silent
noise v(outp, outn) vsource dec 20 100e6 1.2e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
