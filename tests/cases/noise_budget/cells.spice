* The cells of bench noise_budget
* aitenna_bias
.subckt aitenna_bias en vg_cg vb_sink vb_cs vb_casc vb_buf vdd vss
XMP1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XRS vss ns vss sky130_fd_pr__res_high_po_2p85 l=14 mult=1 m=1
.ends aitenna_bias

* aitenna_cg
.subckt aitenna_cg rfin vg_cg vb_sink ncg vdd vss
XR1 ncg vdd vss sky130_fd_pr__res_high_po_2p85 l=10 mult=1 m=1
XR2 vdd ncg vss sky130_fd_pr__res_high_po_2p85 l=10 mult=1 m=1
XM1 ncg vg_cg rfin vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 ncg vg_cg rfin vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM3 rfin vb_sink ns1 vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=8 mult=1 m=1
XR3 vss ns1 vss sky130_fd_pr__res_high_po_2p85 l=7.4 mult=1 m=1
XM4 rfin vb_sink ns2 vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=8 mult=1 m=1
XR4 ns2 vss vss sky130_fd_pr__res_high_po_2p85 l=7.4 mult=1 m=1
XR5 ncg rfin vss sky130_fd_pr__res_high_po_2p85 l=20 mult=1 m=1
.ends aitenna_cg

* aitenna_cs
.subckt aitenna_cs in vb_cs vb_casc ncs gcs vdd vss
XC1 in gcs sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
XR1 gcs vb_cs vss sky130_fd_pr__res_high_po_0p35 l=28 mult=1 m=1
XM1 nx gcs vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 mult=1 m=1
XM2 nx gcs vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 mult=1 m=1
XM3 nx gcs vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 mult=1 m=1
XM4 ncs vb_casc nx vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 mult=1 m=1
XR2 ncs vdd vss sky130_fd_pr__res_high_po_2p85 l=10 mult=1 m=1
XR3 ncs vdd vss sky130_fd_pr__res_high_po_2p85 l=10 mult=1 m=1
XR4 ncs vdd vss sky130_fd_pr__res_high_po_2p85 l=10 mult=1 m=1
.ends aitenna_cs

* aitenna_buffer
.subckt aitenna_buffer in out vb vdd vss
XM1 vdd in out out sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=24 mult=1 m=1
XM2 out vb vss vss sky130_fd_pr__nfet_01v8_lvt l=0.25 w=80 nf=16 mult=1 m=1
XM3 out vb vss vss sky130_fd_pr__nfet_01v8_lvt l=0.25 w=80 nf=16 mult=1 m=1
.ends aitenna_buffer
