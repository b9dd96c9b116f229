* Aitenna leaf cells with estimated wire loads
* The rows held on the schematic compose the leaf cells here rather than instantiate aitenna, because
* aitenna is replaced by its extracted layout once the core is drawn. csin is the CS stage input, tied to
* rfin for the LNA and to vss for the common-gate baseline.

.subckt aitenna_leaves rfin csin outp outn en vdd vss
xbias en vg_cg vb_sink vb_cs vb_casc vb_buf vdd vss aitenna_bias
xcg rfin vg_cg vb_sink ncg vdd vss aitenna_cg
xcs csin vb_cs vb_casc ncs gcs vdd vss aitenna_cs
xbufp ncg outp vb_buf vdd vss aitenna_buffer
xbufn ncs outn vb_buf vdd vss aitenna_buffer
xsq outp outn vb_cs vb_casc ncs vdd vss aitenna_squarer
cw_rfin rfin vss 40f
cw_ncg ncg vss 20f
cw_ncs ncs vss 20f
* gcs carries the C_C bottom plate (about 100 fF), which the MIM model lacks
cw_gcs gcs vss 115f
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_vg_cg vg_cg vss 10f
cw_vb_sink vb_sink vss 10f
cw_vb_cs vb_cs vss 10f
cw_vb_casc vb_casc vss 10f
cw_vb_buf vb_buf vss 10f
.ends aitenna_leaves
