* Aitenna balun-LNA top level

.subckt aitenna rfin outp outn en vdd vss

* blocks
xbias en vg_cg vb_sink vb_cs vb_casc vb_buf vdd vss aitenna_biasgen
xcore rfin vg_cg vb_sink vb_cs vb_casc vb_buf outp outn vdd vss aitenna_core

* estimated wire loads of the routes between the core, the bias block, the pad and the mixer;
* the nets inside both drawn cells come from their extracted layouts
cw_rfin rfin vss 40f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_vg_cg vg_cg vss 10f
cw_vb_sink vb_sink vss 10f
cw_vb_cs vb_cs vss 10f
cw_vb_casc vb_casc vss 10f
cw_vb_buf vb_buf vss 10f

.ends aitenna
