* The cells of bench noise_budget
* aitenna_core, extracted by Magic
.subckt aitenna_core rfin vg_cg vb_sink vb_cs vb_casc vb_buf outp outn vdd vss
X0 xcs_nx__a_310_n344t0 gcs__a_314_n48t1 vss__label1xt0 vss__label1xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X1 vss__label1xt2 gcs__a_314_n48t2 xcs_nx__a_310_n344t1 vss__label1xt3 sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X2 ncg__a_423_n40t0 vg_cg__label2xt0 rfin__label0xt0 vss__label1xt4 sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X3 rfin__label0xt1 vg_cg__label2xt1 ncg__a_423_n40t1 vss__label1xt5 sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X4 rfin__label0xt2 vb_sink__label3xt0 net_14_15_655__a_280_313t0 vss__label1xt6 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 net_14_15_655__a_280_313t1 vb_sink__label3xt1 rfin__label0xt3 vss__label1xt7 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X6 vss__label1xt8 net_14_15_655__a_280_313t2 vss__label1xt9 sky130_fd_pr__res_high_po_2p85 l=8.88
X7 ncg__a_423_n40t2 vdd__label9xt0 vss__label1xt10 sky130_fd_pr__res_high_po_2p85 l=10
X8 vdd__label9xt1 ncs__a_319_n344t0 vss__label1xt11 sky130_fd_pr__res_high_po_2p85 l=10
X9 ncs__a_319_n344t1 vb_casc__label5xt0 xcs_nx__a_310_n344t2 vss__label1xt12 sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X10 vb_cs__label4xt0 gcs__a_314_n48t3 vss__label1xt13 sky130_fd_pr__res_high_po_0p35 l=28
X11 vss__label1xt14 vss__label1xt15 vss__label1xt14 vss__label1xt16 sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0 ps=0 w=4 l=0.15
X12 outp__label7xt0 ncg__a_423_n40t3 vdd__label9xt2 outp__label7xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X13 vdd__label9xt3 ncs__a_319_n344t2 outn__label8xt0 outn__label8xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X14 outp__label7xt2 vb_buf__label6xt0 vss__label1xt17 vss__label1xt18 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X15 vdd__label9xt4 vdd__label9xt5 vss__label1xt19 sky130_fd_pr__res_high_po_2p85 l=10
X16 ncg__a_423_n40t4 rfin__label0xt4 vss__label1xt20 sky130_fd_pr__res_high_po_2p85 l=20
X17 rfin__label0xt5 gcs__a_314_n48t4 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Rw0 gcs__a_314_n48t1 gcs__a_314_n48n0 12.5
Rw1 gcs gcs__a_314_n48n0 3.1
Rw2 vss__label1xt0 vss 0.2
Rw3 ncg__a_423_n40t0 ncg__a_423_n40n1 4.0
Rw4 net_14_15_655__a_280_313t0 net_14_15_655__a_280_313t2 1.0
Rw5 rfin__label0xt0 rfin 0.5
Rw6 xcs_nx__a_310_n344t0 xcs_nx__a_310_n344t1 0.7
Cw0 gcs__a_314_n48n0 rfin__label0xn1 1.26e-13
Cw1 ncg__a_423_n40n1 vss 3.6e-15
.ends aitenna_core

* aitenna_bias
.subckt aitenna_bias en vg_cg vb_sink vb_cs vb_casc vb_buf vdd vss
XMP1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XRS vss ns vss sky130_fd_pr__res_high_po_2p85 l=14 mult=1 m=1
.ends aitenna_bias
