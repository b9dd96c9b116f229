* Passive mixer input: 1 pF sampling capacitor and one switch held on

.subckt aitenna_mixer_input in vdd vss
* the switch sits on the vss side of the capacitor, so it sees the whole supply as Vgs at every corner
xcap in plate sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1
xswitch plate vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends aitenna_mixer_input
