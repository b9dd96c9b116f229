* run at tt, 1.8 V, 27 C
.param vdd=1.8
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include cells.spice
.subckt aitenna rfin outp outn en vdd vss
xbias en vg_cg vb_sink vb_cs vb_casc vb_buf vdd vss aitenna_bias
xcore rfin vg_cg vb_sink vb_cs vb_casc vb_buf outp outn vdd vss aitenna_core
cw_rfin rfin vss 40f
.ends aitenna
.subckt aitenna_source emf pin rfin vss
cblock emf board 1n
rsource board pin 50 noisy=0
lbond pin bond 1.5n
rbond bond rfin 0.31
cpad rfin vss 0.3p
.ends aitenna_source
.subckt aitenna_mixer_input in vdd vss
xcap in plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1
xswitch plate vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
.ends aitenna_mixer_input
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource emf 0 dc 0 ac 1
xsource emf pin rfin 0 aitenna_source
xdut rfin outp outn en vdd 0 aitenna
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input
.control
set num_threads=1
noise v(outp, outn) vsource lin 1 500e6 500e6 1
write budget.raw
.endc
.end
