* Aitenna core block for the model fit: fixture pin, bias, core, mixer inputs

.include benches/source.spice
.include benches/mixer.spice

* EMF of each tone, changed between runs with alterparam
.param tone=25m

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtone1 emf mid dc 0 ac 1 sin(0 {tone} 450e6)
vtone2 mid 0 dc 0 sin(0 {tone} 550e6)
xsource emf pin rfin 0 aitenna_source
xbias en vg_cg vb_sink vb_cs vb_casc vb_buf vdd 0 aitenna_biasgen
xcore rfin vg_cg vb_sink vb_cs vb_casc vb_buf outp outn vdd 0 aitenna_core
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input
