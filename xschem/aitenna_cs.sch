v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded common-source stage} 0 -800 0 0 0.5 0.5 {}
T {C_C: 6 plates of 30 x 30 um MIM (m3) with a 30 x 30 um MIM (m4) stacked over each, about 22 pF, both outer plates on gcs; the divider against about 1.2 pF at gcs loses about 0.5 dB, and with R_B the path corner is near 0.5 MHz} 0 -740 0 0 0.25 0.25 {}
T {R_B: about 15 kohm (L = 14 um) from the replica, 0.33 us with C_C, so the enable settles in well under 5 us} 0 -710 0 0 0.25 0.25 {}
T {M_CS: 34 units at about 185 uA, the current of a CG unit, so both stages track over the corners; the count sets gm_CS, whose channel noise is the largest term at 125 C} 0 -680 0 0 0.25 0.25 {}
T {M_CASC: 17 units, half the M_CS count, so the replica's 6 over 3 units match its density} 0 -650 0 0 0.25 0.25 {}
T {R_CS: 26 load units (L = 12 um) in parallel, about 58 ohm, set against R_CG from the 900 MHz imbalance at ss_hot and ss_hot_lowres} 0 -620 0 0 0.25 0.25 {}
T {C_PAD: evens the ncs time constant against ncg} 0 -590 0 0 0.25 0.25 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=vb_cs}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=vb_casc}
C {opin.sym} -300 -500 0 0 {name=p4 lab=ncs}
C {iopin.sym} -300 -540 0 0 {name=p7 lab=gcs}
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
C {sky130_fd_pr/cap_mim_m3_2.sym} -400 -100 0 0 {name=C8 W=30 L=30 MF=1 model=cap_mim_m3_2}
C {lab_pin.sym} -400 -130 0 0 {name=l285 lab=gcs}
C {lab_pin.sym} -400 -70 0 0 {name=l286 lab=in}
C {sky130_fd_pr/cap_mim_m3_2.sym} -340 -100 0 0 {name=C9 W=30 L=30 MF=1 model=cap_mim_m3_2}
C {lab_pin.sym} -340 -130 0 0 {name=l287 lab=gcs}
C {lab_pin.sym} -340 -70 0 0 {name=l288 lab=in}
C {sky130_fd_pr/cap_mim_m3_2.sym} -280 -100 0 0 {name=C10 W=30 L=30 MF=1 model=cap_mim_m3_2}
C {lab_pin.sym} -280 -130 0 0 {name=l289 lab=gcs}
C {lab_pin.sym} -280 -70 0 0 {name=l290 lab=in}
C {sky130_fd_pr/cap_mim_m3_2.sym} -220 -100 0 0 {name=C11 W=30 L=30 MF=1 model=cap_mim_m3_2}
C {lab_pin.sym} -220 -130 0 0 {name=l291 lab=gcs}
C {lab_pin.sym} -220 -70 0 0 {name=l292 lab=in}
C {sky130_fd_pr/cap_mim_m3_2.sym} -160 -100 0 0 {name=C12 W=30 L=30 MF=1 model=cap_mim_m3_2}
C {lab_pin.sym} -160 -130 0 0 {name=l293 lab=gcs}
C {lab_pin.sym} -160 -70 0 0 {name=l294 lab=in}
C {sky130_fd_pr/cap_mim_m3_2.sym} -100 -100 0 0 {name=C13 W=30 L=30 MF=1 model=cap_mim_m3_2}
C {lab_pin.sym} -100 -130 0 0 {name=l295 lab=gcs}
C {lab_pin.sym} -100 -70 0 0 {name=l296 lab=in}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 0 0 0 {name=R1 L=14 model=res_high_po_0p35}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M6 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 520 -30 0 0 {name=l38 lab=nx}
C {lab_pin.sym} 480 0 0 0 {name=l39 lab=gcs}
C {lab_pin.sym} 520 30 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M7 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -30 0 0 {name=l42 lab=nx}
C {lab_pin.sym} 580 0 0 0 {name=l43 lab=gcs}
C {lab_pin.sym} 620 30 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M8 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 720 -30 0 0 {name=l46 lab=nx}
C {lab_pin.sym} 680 0 0 0 {name=l47 lab=gcs}
C {lab_pin.sym} 720 30 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M9 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 820 -30 0 0 {name=l50 lab=nx}
C {lab_pin.sym} 780 0 0 0 {name=l51 lab=gcs}
C {lab_pin.sym} 820 30 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M10 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 920 -30 0 0 {name=l54 lab=nx}
C {lab_pin.sym} 880 0 0 0 {name=l55 lab=gcs}
C {lab_pin.sym} 920 30 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M11 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1020 -30 0 0 {name=l58 lab=nx}
C {lab_pin.sym} 980 0 0 0 {name=l59 lab=gcs}
C {lab_pin.sym} 1020 30 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M12 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1120 -30 0 0 {name=l62 lab=nx}
C {lab_pin.sym} 1080 0 0 0 {name=l63 lab=gcs}
C {lab_pin.sym} 1120 30 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M13 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1220 -30 0 0 {name=l66 lab=nx}
C {lab_pin.sym} 1180 0 0 0 {name=l67 lab=gcs}
C {lab_pin.sym} 1220 30 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M14 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1320 -30 0 0 {name=l70 lab=nx}
C {lab_pin.sym} 1280 0 0 0 {name=l71 lab=gcs}
C {lab_pin.sym} 1320 30 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M15 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1420 -30 0 0 {name=l74 lab=nx}
C {lab_pin.sym} 1380 0 0 0 {name=l75 lab=gcs}
C {lab_pin.sym} 1420 30 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M16 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1520 -30 0 0 {name=l78 lab=nx}
C {lab_pin.sym} 1480 0 0 0 {name=l79 lab=gcs}
C {lab_pin.sym} 1520 30 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M17 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1620 -30 0 0 {name=l82 lab=nx}
C {lab_pin.sym} 1580 0 0 0 {name=l83 lab=gcs}
C {lab_pin.sym} 1620 30 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M18 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1720 -30 0 0 {name=l86 lab=nx}
C {lab_pin.sym} 1680 0 0 0 {name=l87 lab=gcs}
C {lab_pin.sym} 1720 30 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M19 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1820 -30 0 0 {name=l90 lab=nx}
C {lab_pin.sym} 1780 0 0 0 {name=l91 lab=gcs}
C {lab_pin.sym} 1820 30 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 0 0 0 {name=M20 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1920 -30 0 0 {name=l94 lab=nx}
C {lab_pin.sym} 1880 0 0 0 {name=l95 lab=gcs}
C {lab_pin.sym} 1920 30 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1920 0 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M21 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 2020 -30 0 0 {name=l98 lab=nx}
C {lab_pin.sym} 1980 0 0 0 {name=l99 lab=gcs}
C {lab_pin.sym} 2020 30 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M22 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 2120 -30 0 0 {name=l102 lab=nx}
C {lab_pin.sym} 2080 0 0 0 {name=l103 lab=gcs}
C {lab_pin.sym} 2120 30 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=M23 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 2220 -30 0 0 {name=l106 lab=nx}
C {lab_pin.sym} 2180 0 0 0 {name=l107 lab=gcs}
C {lab_pin.sym} 2220 30 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 0 0 0 {name=M24 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 2320 -30 0 0 {name=l110 lab=nx}
C {lab_pin.sym} 2280 0 0 0 {name=l111 lab=gcs}
C {lab_pin.sym} 2320 30 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M25 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 2420 -30 0 0 {name=l114 lab=nx}
C {lab_pin.sym} 2380 0 0 0 {name=l115 lab=gcs}
C {lab_pin.sym} 2420 30 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=M26 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 2520 -30 0 0 {name=l118 lab=nx}
C {lab_pin.sym} 2480 0 0 0 {name=l119 lab=gcs}
C {lab_pin.sym} 2520 30 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=M27 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 2620 -30 0 0 {name=l122 lab=nx}
C {lab_pin.sym} 2580 0 0 0 {name=l123 lab=gcs}
C {lab_pin.sym} 2620 30 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=M28 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 2720 -30 0 0 {name=l126 lab=nx}
C {lab_pin.sym} 2680 0 0 0 {name=l127 lab=gcs}
C {lab_pin.sym} 2720 30 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M29 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 2820 -30 0 0 {name=l130 lab=nx}
C {lab_pin.sym} 2780 0 0 0 {name=l131 lab=gcs}
C {lab_pin.sym} 2820 30 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 0 0 0 {name=M30 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 2920 -30 0 0 {name=l134 lab=nx}
C {lab_pin.sym} 2880 0 0 0 {name=l135 lab=gcs}
C {lab_pin.sym} 2920 30 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M31 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 3020 -30 0 0 {name=l138 lab=nx}
C {lab_pin.sym} 2980 0 0 0 {name=l139 lab=gcs}
C {lab_pin.sym} 3020 30 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 0 0 0 {name=M32 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 3120 -30 0 0 {name=l142 lab=nx}
C {lab_pin.sym} 3080 0 0 0 {name=l143 lab=gcs}
C {lab_pin.sym} 3120 30 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 3120 0 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=M33 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 3220 -30 0 0 {name=l146 lab=nx}
C {lab_pin.sym} 3180 0 0 0 {name=l147 lab=gcs}
C {lab_pin.sym} 3220 30 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 0 0 0 {name=M34 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 3320 -30 0 0 {name=l150 lab=nx}
C {lab_pin.sym} 3280 0 0 0 {name=l151 lab=gcs}
C {lab_pin.sym} 3320 30 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 3320 0 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M35 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -230 0 0 {name=l162 lab=ncs}
C {lab_pin.sym} -20 -200 0 0 {name=l163 lab=vb_casc}
C {lab_pin.sym} 20 -170 0 0 {name=l164 lab=nx}
C {lab_pin.sym} 20 -200 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M36 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 120 -230 0 0 {name=l166 lab=ncs}
C {lab_pin.sym} 80 -200 0 0 {name=l167 lab=vb_casc}
C {lab_pin.sym} 120 -170 0 0 {name=l168 lab=nx}
C {lab_pin.sym} 120 -200 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M37 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 220 -230 0 0 {name=l170 lab=ncs}
C {lab_pin.sym} 180 -200 0 0 {name=l171 lab=vb_casc}
C {lab_pin.sym} 220 -170 0 0 {name=l172 lab=nx}
C {lab_pin.sym} 220 -200 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M38 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 320 -230 0 0 {name=l174 lab=ncs}
C {lab_pin.sym} 280 -200 0 0 {name=l175 lab=vb_casc}
C {lab_pin.sym} 320 -170 0 0 {name=l176 lab=nx}
C {lab_pin.sym} 320 -200 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M39 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 -230 0 0 {name=l178 lab=ncs}
C {lab_pin.sym} 380 -200 0 0 {name=l179 lab=vb_casc}
C {lab_pin.sym} 420 -170 0 0 {name=l180 lab=nx}
C {lab_pin.sym} 420 -200 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=M40 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 520 -230 0 0 {name=l182 lab=ncs}
C {lab_pin.sym} 480 -200 0 0 {name=l183 lab=vb_casc}
C {lab_pin.sym} 520 -170 0 0 {name=l184 lab=nx}
C {lab_pin.sym} 520 -200 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=M41 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -230 0 0 {name=l186 lab=ncs}
C {lab_pin.sym} 580 -200 0 0 {name=l187 lab=vb_casc}
C {lab_pin.sym} 620 -170 0 0 {name=l188 lab=nx}
C {lab_pin.sym} 620 -200 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=M42 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 720 -230 0 0 {name=l190 lab=ncs}
C {lab_pin.sym} 680 -200 0 0 {name=l191 lab=vb_casc}
C {lab_pin.sym} 720 -170 0 0 {name=l192 lab=nx}
C {lab_pin.sym} 720 -200 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=M43 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 820 -230 0 0 {name=l194 lab=ncs}
C {lab_pin.sym} 780 -200 0 0 {name=l195 lab=vb_casc}
C {lab_pin.sym} 820 -170 0 0 {name=l196 lab=nx}
C {lab_pin.sym} 820 -200 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=M44 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 920 -230 0 0 {name=l198 lab=ncs}
C {lab_pin.sym} 880 -200 0 0 {name=l199 lab=vb_casc}
C {lab_pin.sym} 920 -170 0 0 {name=l200 lab=nx}
C {lab_pin.sym} 920 -200 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=M45 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1020 -230 0 0 {name=l202 lab=ncs}
C {lab_pin.sym} 980 -200 0 0 {name=l203 lab=vb_casc}
C {lab_pin.sym} 1020 -170 0 0 {name=l204 lab=nx}
C {lab_pin.sym} 1020 -200 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -200 0 0 {name=M46 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1120 -230 0 0 {name=l206 lab=ncs}
C {lab_pin.sym} 1080 -200 0 0 {name=l207 lab=vb_casc}
C {lab_pin.sym} 1120 -170 0 0 {name=l208 lab=nx}
C {lab_pin.sym} 1120 -200 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M47 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1220 -230 0 0 {name=l297 lab=ncs}
C {lab_pin.sym} 1180 -200 0 0 {name=l298 lab=vb_casc}
C {lab_pin.sym} 1220 -170 0 0 {name=l299 lab=nx}
C {lab_pin.sym} 1220 -200 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 0 {name=M48 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1320 -230 0 0 {name=l301 lab=ncs}
C {lab_pin.sym} 1280 -200 0 0 {name=l302 lab=vb_casc}
C {lab_pin.sym} 1320 -170 0 0 {name=l303 lab=nx}
C {lab_pin.sym} 1320 -200 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -200 0 0 {name=M49 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1420 -230 0 0 {name=l305 lab=ncs}
C {lab_pin.sym} 1380 -200 0 0 {name=l306 lab=vb_casc}
C {lab_pin.sym} 1420 -170 0 0 {name=l307 lab=nx}
C {lab_pin.sym} 1420 -200 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -200 0 0 {name=M50 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1520 -230 0 0 {name=l309 lab=ncs}
C {lab_pin.sym} 1480 -200 0 0 {name=l310 lab=vb_casc}
C {lab_pin.sym} 1520 -170 0 0 {name=l311 lab=nx}
C {lab_pin.sym} 1520 -200 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=M51 L=0.15 W=16 nf=4 model=nfet_01v8_lvt}
C {lab_pin.sym} 1620 -230 0 0 {name=l313 lab=ncs}
C {lab_pin.sym} 1580 -200 0 0 {name=l314 lab=vb_casc}
C {lab_pin.sym} 1620 -170 0 0 {name=l315 lab=nx}
C {lab_pin.sym} 1620 -200 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -400 0 0 {name=R2 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 0 -430 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 0 -370 0 0 {name=l211 lab=ncs}
C {lab_pin.sym} -20 -400 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 60 -400 0 0 {name=R3 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 60 -430 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 60 -370 0 0 {name=l214 lab=ncs}
C {lab_pin.sym} 40 -400 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 -400 0 0 {name=R4 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 120 -430 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 120 -370 0 0 {name=l217 lab=ncs}
C {lab_pin.sym} 100 -400 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 180 -400 0 0 {name=R5 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 180 -430 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 180 -370 0 0 {name=l220 lab=ncs}
C {lab_pin.sym} 160 -400 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 -400 0 0 {name=R6 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 240 -430 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 240 -370 0 0 {name=l223 lab=ncs}
C {lab_pin.sym} 220 -400 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 -400 0 0 {name=R7 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 300 -430 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 300 -370 0 0 {name=l226 lab=ncs}
C {lab_pin.sym} 280 -400 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -400 0 0 {name=R8 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 360 -430 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 360 -370 0 0 {name=l229 lab=ncs}
C {lab_pin.sym} 340 -400 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 -400 0 0 {name=R9 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 420 -430 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 420 -370 0 0 {name=l232 lab=ncs}
C {lab_pin.sym} 400 -400 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 -400 0 0 {name=R10 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 480 -430 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 480 -370 0 0 {name=l235 lab=ncs}
C {lab_pin.sym} 460 -400 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 -400 0 0 {name=R11 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 540 -430 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 540 -370 0 0 {name=l238 lab=ncs}
C {lab_pin.sym} 520 -400 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -400 0 0 {name=R12 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 600 -430 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 600 -370 0 0 {name=l241 lab=ncs}
C {lab_pin.sym} 580 -400 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 660 -400 0 0 {name=R13 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 660 -430 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 660 -370 0 0 {name=l244 lab=ncs}
C {lab_pin.sym} 640 -400 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 -400 0 0 {name=R14 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 720 -430 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 720 -370 0 0 {name=l247 lab=ncs}
C {lab_pin.sym} 700 -400 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 780 -400 0 0 {name=R15 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 780 -430 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 780 -370 0 0 {name=l250 lab=ncs}
C {lab_pin.sym} 760 -400 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 -400 0 0 {name=R16 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 840 -430 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} 840 -370 0 0 {name=l253 lab=ncs}
C {lab_pin.sym} 820 -400 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 -400 0 0 {name=R17 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 900 -430 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 900 -370 0 0 {name=l256 lab=ncs}
C {lab_pin.sym} 880 -400 0 0 {name=l257 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -400 0 0 {name=R18 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 960 -430 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 960 -370 0 0 {name=l259 lab=ncs}
C {lab_pin.sym} 940 -400 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1020 -400 0 0 {name=R19 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 1020 -430 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l262 lab=ncs}
C {lab_pin.sym} 1000 -400 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 -400 0 0 {name=R20 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 1080 -430 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 1080 -370 0 0 {name=l265 lab=ncs}
C {lab_pin.sym} 1060 -400 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1140 -400 0 0 {name=R21 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 1140 -430 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1140 -370 0 0 {name=l268 lab=ncs}
C {lab_pin.sym} 1120 -400 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 -400 0 0 {name=R22 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 1200 -430 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 1200 -370 0 0 {name=l271 lab=ncs}
C {lab_pin.sym} 1180 -400 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1260 -400 0 0 {name=R23 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 1260 -430 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1260 -370 0 0 {name=l274 lab=ncs}
C {lab_pin.sym} 1240 -400 0 0 {name=l275 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1320 -400 0 0 {name=R24 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 1320 -430 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 1320 -370 0 0 {name=l277 lab=ncs}
C {lab_pin.sym} 1300 -400 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1380 -400 0 0 {name=R25 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 1380 -430 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1380 -370 0 0 {name=l280 lab=ncs}
C {lab_pin.sym} 1360 -400 0 0 {name=l281 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 -400 0 0 {name=R26 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 1440 -430 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 1440 -370 0 0 {name=l283 lab=ncs}
C {lab_pin.sym} 1420 -400 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 -400 0 0 {name=R27 L=12 model=res_high_po_2p85}
C {lab_pin.sym} 1500 -430 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 1500 -370 0 0 {name=l318 lab=ncs}
C {lab_pin.sym} 1480 -400 0 0 {name=l319 lab=vss}
