Aitenna two-tone intermodulation at 450 and 550 MHz

.include benches/leaves.spice
.include benches/source.spice
.include benches/mixer.spice

* EMF per tone: 10 mV here and 20 mV in the alter below, 6 dB apart and below compression;
* the post of the iip3 bench must be given the same two amplitudes
.param low=10m

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtone1 emf mid dc 0 sin(0 {low} 450e6)
vtone2 mid 0 dc 0 sin(0 {low} 550e6)
xsource emf pin rfin 0 aitenna_source
xdut rfin rfin outp outn en vdd 0 aitenna_leaves
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input

.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save outp outn vdd#branch

op
let supply_ma = -1000 * i(vdd)
echo "supply_ma = $&supply_ma"

* low level, 100 ns to settle then four 20 ns common periods
tran 5p 180n 0 5p
linearize outp outn
let vdiff = v(outp) - v(outn)
wrdata low.dat vdiff

* high level
alter vtone1 sin = [ 0 20m 450e6 ]
alter vtone2 sin = [ 0 20m 550e6 ]
tran 5p 180n 0 5p
linearize outp outn
let vdiff = v(outp) - v(outn)
wrdata high.dat vdiff
.endc
.end
