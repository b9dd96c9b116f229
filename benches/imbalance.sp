Aitenna output imbalance at 900 MHz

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
save outp outn vdd#branch
op
let supply_ma = -1000 * i(vdd)
echo "supply_ma = $&supply_ma"

* signed gain of outp over outn
ac lin 3 800e6 1e9 
let balance = db(v(outp) / v(outn))
meas ac imbalance_db find balance at=900e6
.endc
.end
