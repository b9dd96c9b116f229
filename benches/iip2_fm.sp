Aitenna two-tone second-order intermodulation of two FM carriers at 96 and 104 MHz, sum at 200 MHz

.include spice/aitenna.spice
.include benches/source.spice
.include benches/mixer.spice

* EMF per tone: 6.25 mV here and 12.5 mV after alterparam (-38 and -32 dBm available), 6 dB apart;
* the post is given both
.param tone=6.25m

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtone1 emf mid dc 0 sin(0 {tone} 96e6)
vtone2 mid 0 dc 0 sin(0 {tone} 104e6)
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

* 5 ns to settle, then one whole 125 ns period of the 8 MHz grid at each level; a 50 ps step
* is 20 points a period of the highest product fitted (416 MHz)
tran 50p 130n 0 50p
linearize outp outn
let vdiff = v(outp) - v(outn)
wrdata low.dat vdiff

alterparam tone=12.5m
reset
tran 50p 130n 0 50p
linearize outp outn
let vdiff = v(outp) - v(outn)
wrdata high.dat vdiff
.endc
.end
