v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-gate input stage} 0 -600 0 0 0.5 0.5 {}
T {M_CG: 8 units of 16/0.15 um at about 180 uA each, gm + gmb near 26 mS, so Rin is near 54 ohm at tt and under 79 ohm at every corner} 0 -540 0 0 0.25 0.25 {}
T {The low current density keeps the CG Vgs down, so vg_cg stays about 0.18 V below the supply at 125 C} 0 -510 0 0 0.25 0.25 {}
T {R_CG: 6 load units (L = 12 um) in parallel, about 250 ohm, a 0.37 V drop at tt that leaves the follower its headroom; six units of R_CG against 26 of R_CS trim the load ratio in 4 % steps} 0 -480 0 0 0.25 0.25 {}
T {M_SINK: 6 units of 40 um at L = 0.25 um, 245 uA each, over 10.2 um resistor units; the resistor sets the noise current near 4kT/R, and the short channel keeps the capacitance on the degenerated node low at 1 GHz} 0 -450 0 0 0.25 0.25 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=rfin}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=vg_cg}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=vb_sink}
C {opin.sym} -200 -300 0 0 {name=p4 lab=ncg}
C {iopin.sym} -200 -260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -220 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -300 0 0 {name=R1 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=ncg}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 -300 0 0 {name=R2 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 100 -330 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 100 -270 0 0 {name=l5 lab=ncg}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -300 0 0 {name=R3 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 200 -330 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 200 -270 0 0 {name=l8 lab=ncg}
C {lab_pin.sym} 180 -300 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 -300 0 0 {name=R4 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 300 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=l11 lab=ncg}
C {lab_pin.sym} 280 -300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -300 0 0 {name=R5 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 400 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=l14 lab=ncg}
C {lab_pin.sym} 380 -300 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 -300 0 0 {name=R6 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 500 -330 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 500 -270 0 0 {name=l91 lab=ncg}
C {lab_pin.sym} 480 -300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -30 0 0 {name=l16 lab=ncg}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=vg_cg}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=rfin}
C {lab_pin.sym} 20 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M2 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 120 -30 0 0 {name=l20 lab=ncg}
C {lab_pin.sym} 80 0 0 0 {name=l21 lab=vg_cg}
C {lab_pin.sym} 120 30 0 0 {name=l22 lab=rfin}
C {lab_pin.sym} 120 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M3 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 220 -30 0 0 {name=l24 lab=ncg}
C {lab_pin.sym} 180 0 0 0 {name=l25 lab=vg_cg}
C {lab_pin.sym} 220 30 0 0 {name=l26 lab=rfin}
C {lab_pin.sym} 220 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M4 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 320 -30 0 0 {name=l28 lab=ncg}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=vg_cg}
C {lab_pin.sym} 320 30 0 0 {name=l30 lab=rfin}
C {lab_pin.sym} 320 0 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M5 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 -30 0 0 {name=l32 lab=ncg}
C {lab_pin.sym} 380 0 0 0 {name=l33 lab=vg_cg}
C {lab_pin.sym} 420 30 0 0 {name=l34 lab=rfin}
C {lab_pin.sym} 420 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M6 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 520 -30 0 0 {name=l36 lab=ncg}
C {lab_pin.sym} 480 0 0 0 {name=l37 lab=vg_cg}
C {lab_pin.sym} 520 30 0 0 {name=l38 lab=rfin}
C {lab_pin.sym} 520 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M7 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -30 0 0 {name=l40 lab=ncg}
C {lab_pin.sym} 580 0 0 0 {name=l41 lab=vg_cg}
C {lab_pin.sym} 620 30 0 0 {name=l42 lab=rfin}
C {lab_pin.sym} 620 0 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M8 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 720 -30 0 0 {name=l44 lab=ncg}
C {lab_pin.sym} 680 0 0 0 {name=l45 lab=vg_cg}
C {lab_pin.sym} 720 30 0 0 {name=l46 lab=rfin}
C {lab_pin.sym} 720 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M9 L=0.25 W=40 nf=8 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 170 0 0 {name=l48 lab=rfin}
C {lab_pin.sym} -20 200 0 0 {name=l49 lab=vb_sink}
C {lab_pin.sym} 20 230 0 0 {name=l50 lab=ns1}
C {lab_pin.sym} 20 200 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 20 300 0 0 {name=R7 L=10.2 model=res_high_po_2p85}
C {lab_pin.sym} 20 270 0 0 {name=l52 lab=ns1}
C {lab_pin.sym} 20 330 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 0 300 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M10 L=0.25 W=40 nf=8 model=nfet_01v8_lvt}
C {lab_pin.sym} 120 170 0 0 {name=l55 lab=rfin}
C {lab_pin.sym} 80 200 0 0 {name=l56 lab=vb_sink}
C {lab_pin.sym} 120 230 0 0 {name=l57 lab=ns2}
C {lab_pin.sym} 120 200 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 300 0 0 {name=R8 L=10.2 model=res_high_po_2p85}
C {lab_pin.sym} 120 270 0 0 {name=l59 lab=ns2}
C {lab_pin.sym} 120 330 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 100 300 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M11 L=0.25 W=40 nf=8 model=nfet_01v8_lvt}
C {lab_pin.sym} 220 170 0 0 {name=l62 lab=rfin}
C {lab_pin.sym} 180 200 0 0 {name=l63 lab=vb_sink}
C {lab_pin.sym} 220 230 0 0 {name=l64 lab=ns3}
C {lab_pin.sym} 220 200 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 220 300 0 0 {name=R9 L=10.2 model=res_high_po_2p85}
C {lab_pin.sym} 220 270 0 0 {name=l66 lab=ns3}
C {lab_pin.sym} 220 330 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 200 300 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M12 L=0.25 W=40 nf=8 model=nfet_01v8_lvt}
C {lab_pin.sym} 320 170 0 0 {name=l69 lab=rfin}
C {lab_pin.sym} 280 200 0 0 {name=l70 lab=vb_sink}
C {lab_pin.sym} 320 230 0 0 {name=l71 lab=ns4}
C {lab_pin.sym} 320 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 300 0 0 {name=R10 L=10.2 model=res_high_po_2p85}
C {lab_pin.sym} 320 270 0 0 {name=l73 lab=ns4}
C {lab_pin.sym} 320 330 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 300 300 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M13 L=0.25 W=40 nf=8 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 170 0 0 {name=l76 lab=rfin}
C {lab_pin.sym} 380 200 0 0 {name=l77 lab=vb_sink}
C {lab_pin.sym} 420 230 0 0 {name=l78 lab=ns5}
C {lab_pin.sym} 420 200 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 300 0 0 {name=R11 L=10.2 model=res_high_po_2p85}
C {lab_pin.sym} 420 270 0 0 {name=l80 lab=ns5}
C {lab_pin.sym} 420 330 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 400 300 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M14 L=0.25 W=40 nf=8 model=nfet_01v8_lvt}
C {lab_pin.sym} 520 170 0 0 {name=l83 lab=rfin}
C {lab_pin.sym} 480 200 0 0 {name=l84 lab=vb_sink}
C {lab_pin.sym} 520 230 0 0 {name=l85 lab=ns6}
C {lab_pin.sym} 520 200 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 520 300 0 0 {name=R12 L=10.2 model=res_high_po_2p85}
C {lab_pin.sym} 520 270 0 0 {name=l87 lab=ns6}
C {lab_pin.sym} 520 330 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 500 300 0 0 {name=l89 lab=vss}
