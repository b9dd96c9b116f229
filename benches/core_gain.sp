Aitenna core gain from rfin at 500 MHz

.include benches/mixer.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource emf 0 dc 0 ac 1
cblock emf board 1n
rsource board rfin 50
xbias en vg_cg vb_sink vb_cs vb_casc vb_buf vdd 0 aitenna_biasgen
xcore rfin vg_cg vb_sink vb_cs vb_casc vb_buf outp outn vdd 0 aitenna_core
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input

.control
set num_threads=1
save rfin outp outn
ac lin 3 450e6 550e6

* differential output over the core's own input
let gain = db((v(outp) - v(outn)) / v(rfin))
meas ac core_gain_db find gain at=500e6
.endc
.end
