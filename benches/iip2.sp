Aitenna two-tone second-order intermodulation at 450 and 550 MHz

.include spice/aitenna.spice
.include benches/source.spice
.include benches/mixer.spice

* EMF per tone: 6.25 mV here and 12.5 mV after alterparam (-38 and -32 dBm available), 6 dB apart;
* the post is given both
.param tone=6.25m

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtone1 emf mid dc 0 sin(0 {tone} 450e6)
vtone2 mid 0 dc 0 sin(0 {tone} 550e6)
xsource emf pin rfin 0 aitenna_source
xdut rfin outp outn en vdd 0 aitenna
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input

.options reltol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save outp outn

* 3 ns to settle, then one whole 20 ns period of the 50 MHz grid at each level
tran 20p 23n 0 20p
linearize outp outn
let vdiff = v(outp) - v(outn)
wrdata low.dat vdiff

alterparam tone=12.5m
reset
tran 20p 23n 0 20p
linearize outp outn
let vdiff = v(outp) - v(outn)
wrdata high.dat vdiff
.endc
.end
