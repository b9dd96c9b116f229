v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded common-source stage} 0 -760 0 0 0.5 0.5 {}
T {C_C: six 30 um MIM plates, about 11 pF, bottom plate on gcs; with R_B the path corner is near 0.6 MHz} 0 -700 0 0 0.25 0.25 {}
T {R_B: 25 kohm from the replica, 0.28 us with C_C, so the enable settles in well under 5 us} 0 -670 0 0 0.25 0.25 {}
T {M_CS: 15 units at about 250 uA, the current ratio to the CG units balances the outputs at ss_hot} 0 -640 0 0 0.25 0.25 {}
T {M_CASC: 5 units, one third of the M_CS count, so the replica's 2 units match its density} 0 -610 0 0 0.25 0.25 {}
T {R_CS: 12 load units (L = 10 um) in parallel, about 100 ohm, three times the R_CG count} 0 -580 0 0 0.25 0.25 {}
T {C_PAD: evens the ncs time constant against ncg, set from the 900 MHz imbalance} 0 -550 0 0 0.25 0.25 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=vb_cs}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=vb_casc}
C {opin.sym} -300 -500 0 0 {name=p4 lab=ncs}
C {iopin.sym} -300 -460 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -420 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -200 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} -400 -230 0 0 {name=l1 lab=in}
C {lab_pin.sym} -400 -170 0 0 {name=l2 lab=gcs}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 -200 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} -340 -230 0 0 {name=l3 lab=in}
C {lab_pin.sym} -340 -170 0 0 {name=l4 lab=gcs}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -200 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} -280 -230 0 0 {name=l5 lab=in}
C {lab_pin.sym} -280 -170 0 0 {name=l6 lab=gcs}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 -200 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} -220 -230 0 0 {name=l7 lab=in}
C {lab_pin.sym} -220 -170 0 0 {name=l8 lab=gcs}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -200 0 0 {name=C5 W=30 L=30 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} -160 -230 0 0 {name=l9 lab=in}
C {lab_pin.sym} -160 -170 0 0 {name=l10 lab=gcs}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -200 0 0 {name=C6 W=30 L=30 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} -100 -230 0 0 {name=l11 lab=in}
C {lab_pin.sym} -100 -170 0 0 {name=l12 lab=gcs}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 0 0 0 {name=R1 L=28 model=res_high_po_0p35}
C {lab_pin.sym} -400 -30 0 0 {name=l13 lab=vb_cs}
C {lab_pin.sym} -400 30 0 0 {name=l14 lab=gcs}
C {lab_pin.sym} -420 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=C7 W=6 L=6 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} -300 -30 0 0 {name=l16 lab=ncs}
C {lab_pin.sym} -300 30 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -30 0 0 {name=l18 lab=nx}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=gcs}
C {lab_pin.sym} 20 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M2 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 120 -30 0 0 {name=l22 lab=nx}
C {lab_pin.sym} 80 0 0 0 {name=l23 lab=gcs}
C {lab_pin.sym} 120 30 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M3 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 220 -30 0 0 {name=l26 lab=nx}
C {lab_pin.sym} 180 0 0 0 {name=l27 lab=gcs}
C {lab_pin.sym} 220 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M4 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 320 -30 0 0 {name=l30 lab=nx}
C {lab_pin.sym} 280 0 0 0 {name=l31 lab=gcs}
C {lab_pin.sym} 320 30 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M5 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 -30 0 0 {name=l34 lab=nx}
C {lab_pin.sym} 380 0 0 0 {name=l35 lab=gcs}
C {lab_pin.sym} 420 30 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M6 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 70 0 0 {name=l38 lab=nx}
C {lab_pin.sym} -20 100 0 0 {name=l39 lab=gcs}
C {lab_pin.sym} 20 130 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M7 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 120 70 0 0 {name=l42 lab=nx}
C {lab_pin.sym} 80 100 0 0 {name=l43 lab=gcs}
C {lab_pin.sym} 120 130 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M8 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 220 70 0 0 {name=l46 lab=nx}
C {lab_pin.sym} 180 100 0 0 {name=l47 lab=gcs}
C {lab_pin.sym} 220 130 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M9 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 320 70 0 0 {name=l50 lab=nx}
C {lab_pin.sym} 280 100 0 0 {name=l51 lab=gcs}
C {lab_pin.sym} 320 130 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M10 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 70 0 0 {name=l54 lab=nx}
C {lab_pin.sym} 380 100 0 0 {name=l55 lab=gcs}
C {lab_pin.sym} 420 130 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M11 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 170 0 0 {name=l58 lab=nx}
C {lab_pin.sym} -20 200 0 0 {name=l59 lab=gcs}
C {lab_pin.sym} 20 230 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M12 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 120 170 0 0 {name=l62 lab=nx}
C {lab_pin.sym} 80 200 0 0 {name=l63 lab=gcs}
C {lab_pin.sym} 120 230 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M13 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 220 170 0 0 {name=l66 lab=nx}
C {lab_pin.sym} 180 200 0 0 {name=l67 lab=gcs}
C {lab_pin.sym} 220 230 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M14 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 320 170 0 0 {name=l70 lab=nx}
C {lab_pin.sym} 280 200 0 0 {name=l71 lab=gcs}
C {lab_pin.sym} 320 230 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M15 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 170 0 0 {name=l74 lab=nx}
C {lab_pin.sym} 380 200 0 0 {name=l75 lab=gcs}
C {lab_pin.sym} 420 230 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M16 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -230 0 0 {name=l78 lab=ncs}
C {lab_pin.sym} -20 -200 0 0 {name=l79 lab=vb_casc}
C {lab_pin.sym} 20 -170 0 0 {name=l80 lab=nx}
C {lab_pin.sym} 20 -200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M17 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 120 -230 0 0 {name=l82 lab=ncs}
C {lab_pin.sym} 80 -200 0 0 {name=l83 lab=vb_casc}
C {lab_pin.sym} 120 -170 0 0 {name=l84 lab=nx}
C {lab_pin.sym} 120 -200 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M18 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 220 -230 0 0 {name=l86 lab=ncs}
C {lab_pin.sym} 180 -200 0 0 {name=l87 lab=vb_casc}
C {lab_pin.sym} 220 -170 0 0 {name=l88 lab=nx}
C {lab_pin.sym} 220 -200 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M19 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 320 -230 0 0 {name=l90 lab=ncs}
C {lab_pin.sym} 280 -200 0 0 {name=l91 lab=vb_casc}
C {lab_pin.sym} 320 -170 0 0 {name=l92 lab=nx}
C {lab_pin.sym} 320 -200 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M20 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 -230 0 0 {name=l94 lab=ncs}
C {lab_pin.sym} 380 -200 0 0 {name=l95 lab=vb_casc}
C {lab_pin.sym} 420 -170 0 0 {name=l96 lab=nx}
C {lab_pin.sym} 420 -200 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -400 0 0 {name=R2 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 0 -430 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 0 -370 0 0 {name=l99 lab=ncs}
C {lab_pin.sym} -20 -400 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 -400 0 0 {name=R3 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 60 -430 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 60 -370 0 0 {name=l102 lab=ncs}
C {lab_pin.sym} 40 -400 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 -400 0 0 {name=R4 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 120 -430 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 120 -370 0 0 {name=l105 lab=ncs}
C {lab_pin.sym} 100 -400 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 -400 0 0 {name=R5 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 180 -430 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 180 -370 0 0 {name=l108 lab=ncs}
C {lab_pin.sym} 160 -400 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 -400 0 0 {name=R6 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 240 -430 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 240 -370 0 0 {name=l111 lab=ncs}
C {lab_pin.sym} 220 -400 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 -400 0 0 {name=R7 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 300 -430 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 300 -370 0 0 {name=l114 lab=ncs}
C {lab_pin.sym} 280 -400 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -400 0 0 {name=R8 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 360 -430 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 360 -370 0 0 {name=l117 lab=ncs}
C {lab_pin.sym} 340 -400 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 -400 0 0 {name=R9 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 420 -430 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 420 -370 0 0 {name=l120 lab=ncs}
C {lab_pin.sym} 400 -400 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 -400 0 0 {name=R10 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 480 -430 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 480 -370 0 0 {name=l123 lab=ncs}
C {lab_pin.sym} 460 -400 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 -400 0 0 {name=R11 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 540 -430 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 540 -370 0 0 {name=l126 lab=ncs}
C {lab_pin.sym} 520 -400 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -400 0 0 {name=R12 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 600 -430 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 600 -370 0 0 {name=l129 lab=ncs}
C {lab_pin.sym} 580 -400 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 -400 0 0 {name=R13 L=10 model=res_high_po_2p85}
C {lab_pin.sym} 660 -430 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 660 -370 0 0 {name=l132 lab=ncs}
C {lab_pin.sym} 640 -400 0 0 {name=l133 lab=vss}
T {C_WIRE: estimated gcs wire load and the C_C bottom plate (15 fF + about 100 fF), which the MIM model lacks; simulation only, dropped once the cell is extracted} -400 80 0 0 0.25 0.25 {}
C {capa.sym} -200 0 0 0 {name=C8 value=115f m=1 lvs_ignore=open}
C {lab_pin.sym} -200 -30 0 0 {name=l134 lab=gcs}
C {lab_pin.sym} -200 30 0 0 {name=l135 lab=vss}
