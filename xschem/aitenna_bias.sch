v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Aitenna bias: constant-gm core and replica bias} -900 -1000 0 0 0.5 0.5 {}
C {ipin.sym} -900 -900 0 0 {name=p1 lab=en}
C {opin.sym} -900 -860 0 0 {name=p2 lab=vg_cg}
C {opin.sym} -900 -820 0 0 {name=p3 lab=vb_sink}
C {opin.sym} -900 -780 0 0 {name=p4 lab=vb_cs}
C {opin.sym} -900 -740 0 0 {name=p5 lab=vb_casc}
C {opin.sym} -900 -700 0 0 {name=p6 lab=vb_buf}
C {iopin.sym} -900 -660 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 -620 0 0 {name=p8 lab=vss}
T {Enable inverter, minimum size; en low holds pg at vdd, ng and every output at vss} -700 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -680 -800 0 0 {name=MEI1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -660 -770 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -700 -800 0 0 {name=l2 lab=en}
C {lab_pin.sym} -660 -830 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -660 -800 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -680 -700 0 0 {name=MEI2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -660 -730 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -700 -700 0 0 {name=l6 lab=en}
C {lab_pin.sym} -660 -670 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -660 -700 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -560 -800 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -770 0 0 {name=l9 lab=pg}
C {lab_pin.sym} -580 -800 0 0 {name=l10 lab=en}
C {lab_pin.sym} -540 -830 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -540 -800 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -560 -700 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -730 0 0 {name=l13 lab=ng}
C {lab_pin.sym} -580 -700 0 0 {name=l14 lab=enb}
C {lab_pin.sym} -540 -670 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -540 -700 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -440 -700 0 0 {name=MEO1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -730 0 0 {name=l17 lab=vg_cg}
C {lab_pin.sym} -460 -700 0 0 {name=l18 lab=enb}
C {lab_pin.sym} -420 -670 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -420 -700 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -320 -700 0 0 {name=MEO2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -730 0 0 {name=l21 lab=vb_sink}
C {lab_pin.sym} -340 -700 0 0 {name=l22 lab=enb}
C {lab_pin.sym} -300 -670 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -300 -700 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -700 0 0 {name=MEO3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -730 0 0 {name=l25 lab=vb_cs}
C {lab_pin.sym} -220 -700 0 0 {name=l26 lab=enb}
C {lab_pin.sym} -180 -670 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -180 -700 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -80 -700 0 0 {name=MEO4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -730 0 0 {name=l29 lab=vb_casc}
C {lab_pin.sym} -100 -700 0 0 {name=l30 lab=enb}
C {lab_pin.sym} -60 -670 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -60 -700 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 -700 0 0 {name=MEO5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -730 0 0 {name=l33 lab=vb_buf}
C {lab_pin.sym} 20 -700 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 60 -670 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 60 -700 0 0 {name=l36 lab=vss}
T {MEO1-5: output pull-downs, 1 um, discharge the filter capacitors in well under 1 us} -460 -620 0 0 0.25 0.25 {}
T {Core: K = 8 beta multiplier in moderate inversion, about 50 uA a side at tt} -700 -520 0 0 0.25 0.25 {}
T {MN1/MN2: L = 0.5, W = 20 and 8 x 20, wide enough for moderate inversion, so the current grows about as PTAT} -700 -490 0 0 0.25 0.25 {}
T {RS: 1.74 kohm sets the core current; same poly as the replica resistors} -700 -460 0 0 0.25 0.25 {}
T {MP1/MP2: two 20/1 um fingers each, the reference that every output mirror counts fingers against; L = 1 halves the error from unequal drain voltages} -700 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -680 -350 0 0 {name=MP1 L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -660 -320 0 0 {name=l37 lab=ng}
C {lab_pin.sym} -700 -350 0 0 {name=l38 lab=pg}
C {lab_pin.sym} -660 -380 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -660 -350 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -560 -350 0 0 {name=MP2 L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -320 0 0 {name=l41 lab=pg}
C {lab_pin.sym} -580 -350 0 0 {name=l42 lab=pg}
C {lab_pin.sym} -540 -380 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -540 -350 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -680 -230 0 0 {name=MN1 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -660 -260 0 0 {name=l45 lab=ng}
C {lab_pin.sym} -700 -230 0 0 {name=l46 lab=ng}
C {lab_pin.sym} -660 -200 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -660 -230 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -560 -230 0 0 {name=MN2 L=0.5 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -260 0 0 {name=l49 lab=pg}
C {lab_pin.sym} -580 -230 0 0 {name=l50 lab=ng}
C {lab_pin.sym} -540 -200 0 0 {name=l51 lab=ns}
C {lab_pin.sym} -540 -230 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -540 -130 0 0 {name=RS L=14 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -540 -160 0 0 {name=l53 lab=ns}
C {lab_pin.sym} -540 -100 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -560 -130 0 0 {name=l55 lab=vss}
T {pg carries the gates of 90 mirror fingers, about 13 pF, so the core pole sits far below the zero of the MN2 source capacitance} -700 -70 0 0 0.25 0.25 {}
T {Start-up: MSP is a weak pull-up, MSN releases it once ng rises, MSI pulls pg down while su is high} -700 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -680 80 0 0 {name=MSP L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -660 110 0 0 {name=l56 lab=su}
C {lab_pin.sym} -700 80 0 0 {name=l57 lab=enb}
C {lab_pin.sym} -660 50 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} -660 80 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -680 180 0 0 {name=MSN L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -660 150 0 0 {name=l60 lab=su}
C {lab_pin.sym} -700 180 0 0 {name=l61 lab=ng}
C {lab_pin.sym} -660 210 0 0 {name=l62 lab=vss}
C {lab_pin.sym} -660 180 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -560 180 0 0 {name=MSI L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 150 0 0 {name=l64 lab=pg}
C {lab_pin.sym} -580 180 0 0 {name=l65 lab=su}
C {lab_pin.sym} -540 210 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -540 180 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -440 180 0 0 {name=MSD L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 150 0 0 {name=l68 lab=su}
C {lab_pin.sym} -460 180 0 0 {name=l69 lab=enb}
C {lab_pin.sym} -420 210 0 0 {name=l70 lab=vss}
C {lab_pin.sym} -420 180 0 0 {name=l71 lab=vss}
T {vg_cg: 188 uA (45 fingers on pl) into a CG unit on R_x (L = 23.98 um, 2.9 kohm), the CG unit current, so rfin follows the R_x drop; then 10 kohm and 10 pF} 0 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -800 0 0 {name=MPG L=1 W=900 nf=45 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -770 0 0 {name=l72 lab=ncg}
C {lab_pin.sym} 0 -800 0 0 {name=l73 lab=pl}
C {lab_pin.sym} 40 -830 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 40 -800 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -680 0 0 {name=MRG L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -710 0 0 {name=l76 lab=ncg}
C {lab_pin.sym} 0 -680 0 0 {name=l77 lab=ncg}
C {lab_pin.sym} 40 -650 0 0 {name=l78 lab=nrx}
C {lab_pin.sym} 40 -680 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 40 -580 0 0 {name=RX1 L=23.98 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 40 -610 0 0 {name=l80 lab=nrx}
C {lab_pin.sym} 40 -550 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 20 -580 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 -680 0 0 {name=RFG L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -710 0 0 {name=l89 lab=ncg}
C {lab_pin.sym} 240 -650 0 0 {name=l90 lab=vg_cg}
C {lab_pin.sym} 220 -680 0 0 {name=l91 lab=vss}
T {vb_sink: 250 uA (10 fingers) into one degenerated sink unit (10.2 um resistor), 1:6 to the CG sink} 500 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -800 0 0 {name=MPK L=1 W=200 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -770 0 0 {name=l94 lab=nsk}
C {lab_pin.sym} 500 -800 0 0 {name=l95 lab=pg}
C {lab_pin.sym} 540 -830 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 540 -800 0 0 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -680 0 0 {name=MRK L=0.25 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -710 0 0 {name=l98 lab=nsk}
C {lab_pin.sym} 500 -680 0 0 {name=l99 lab=nsk}
C {lab_pin.sym} 540 -650 0 0 {name=l100 lab=nks}
C {lab_pin.sym} 540 -680 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 -580 0 0 {name=RK L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 540 -610 0 0 {name=l102 lab=nks}
C {lab_pin.sym} 540 -550 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 520 -580 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 -680 0 0 {name=RFK L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -710 0 0 {name=l105 lab=nsk}
C {lab_pin.sym} 640 -650 0 0 {name=l106 lab=vb_sink}
C {lab_pin.sym} 620 -680 0 0 {name=l107 lab=vss}
T {vb_buf: 0.7 mA (2 x 14 fingers) into half a buffer-sink unit (40/0.45 um), 1:8 to each buffer} 900 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -800 0 0 {name=MPB1 L=1 W=280 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -770 0 0 {name=l110 lab=nbf}
C {lab_pin.sym} 900 -800 0 0 {name=l111 lab=pg}
C {lab_pin.sym} 940 -830 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 940 -800 0 0 {name=l113 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -800 0 0 {name=MPB2 L=1 W=280 nf=14 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -770 0 0 {name=l114 lab=nbf}
C {lab_pin.sym} 1020 -800 0 0 {name=l115 lab=pg}
C {lab_pin.sym} 1060 -830 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1060 -800 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -680 0 0 {name=MRB L=0.45 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -710 0 0 {name=l118 lab=nbf}
C {lab_pin.sym} 900 -680 0 0 {name=l119 lab=nbf}
C {lab_pin.sym} 940 -650 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 940 -680 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -680 0 0 {name=RFB L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -710 0 0 {name=l122 lab=nbf}
C {lab_pin.sym} 1040 -650 0 0 {name=l123 lab=vb_buf}
C {lab_pin.sym} 1020 -680 0 0 {name=l124 lab=vss}
T {vb_cs: 42 fingers into 6 replica units, about 185 uA a CS unit, the current of a CG unit; the balance is set by the load counts} 0 -330 0 0 0.25 0.25 {}
T {Replica: 6 CS units under 3 cascode units, the 2:1 ratio of the CS stage, so nmid follows the CS drain} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -230 0 0 {name=MPC1 L=1 W=180 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -200 0 0 {name=l127 lab=vb_cs}
C {lab_pin.sym} 0 -230 0 0 {name=l128 lab=pg}
C {lab_pin.sym} 40 -260 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 40 -230 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 -230 0 0 {name=MPC2 L=1 W=180 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -200 0 0 {name=l131 lab=vb_cs}
C {lab_pin.sym} 120 -230 0 0 {name=l132 lab=pg}
C {lab_pin.sym} 160 -260 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 160 -230 0 0 {name=l134 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -230 0 0 {name=MPC3 L=1 W=160 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l135 lab=vb_cs}
C {lab_pin.sym} 240 -230 0 0 {name=l136 lab=pg}
C {lab_pin.sym} 280 -260 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 280 -230 0 0 {name=l138 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 -230 0 0 {name=MPC4 L=1 W=160 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l139 lab=vb_cs}
C {lab_pin.sym} 360 -230 0 0 {name=l140 lab=pg}
C {lab_pin.sym} 400 -260 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 400 -230 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -230 0 0 {name=MPC5 L=1 W=160 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -200 0 0 {name=l143 lab=vb_cs}
C {lab_pin.sym} 480 -230 0 0 {name=l144 lab=pg}
C {lab_pin.sym} 520 -260 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 520 -230 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -110 0 0 {name=MRA1 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -140 0 0 {name=l151 lab=vb_cs}
C {lab_pin.sym} 0 -110 0 0 {name=l152 lab=vb_casc}
C {lab_pin.sym} 40 -80 0 0 {name=l153 lab=nmid}
C {lab_pin.sym} 40 -110 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -110 0 0 {name=MRA2 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -140 0 0 {name=l155 lab=vb_cs}
C {lab_pin.sym} 120 -110 0 0 {name=l156 lab=vb_casc}
C {lab_pin.sym} 160 -80 0 0 {name=l157 lab=nmid}
C {lab_pin.sym} 160 -110 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -110 0 0 {name=MRA3 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -140 0 0 {name=l206 lab=vb_cs}
C {lab_pin.sym} 240 -110 0 0 {name=l207 lab=vb_casc}
C {lab_pin.sym} 280 -80 0 0 {name=l208 lab=nmid}
C {lab_pin.sym} 280 -110 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 10 0 0 {name=MRC1 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 -20 0 0 {name=l159 lab=nmid}
C {lab_pin.sym} 0 10 0 0 {name=l160 lab=vb_cs}
C {lab_pin.sym} 40 40 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 40 10 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 10 0 0 {name=MRC2 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -20 0 0 {name=l163 lab=nmid}
C {lab_pin.sym} 120 10 0 0 {name=l164 lab=vb_cs}
C {lab_pin.sym} 160 40 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 160 10 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 10 0 0 {name=MRC3 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -20 0 0 {name=l167 lab=nmid}
C {lab_pin.sym} 240 10 0 0 {name=l168 lab=vb_cs}
C {lab_pin.sym} 280 40 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 280 10 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 10 0 0 {name=MRC4 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -20 0 0 {name=l171 lab=nmid}
C {lab_pin.sym} 360 10 0 0 {name=l172 lab=vb_cs}
C {lab_pin.sym} 400 40 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 400 10 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 10 0 0 {name=MRC5 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -20 0 0 {name=l175 lab=nmid}
C {lab_pin.sym} 480 10 0 0 {name=l176 lab=vb_cs}
C {lab_pin.sym} 520 40 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 520 10 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 10 0 0 {name=MRC6 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 -20 0 0 {name=l179 lab=nmid}
C {lab_pin.sym} 600 10 0 0 {name=l180 lab=vb_cs}
C {lab_pin.sym} 640 40 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 640 10 0 0 {name=l182 lab=vss}
T {vb_casc: 150 uA (6 fingers) into a 3 um cascode diode, about twice the current density of the cascode units, on RA} 0 110 0 0 0.25 0.25 {}
T {RA drop of about 0.35 V keeps the CS drain at or above Vdsat + 0.1 V} 0 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 220 0 0 {name=MPA L=1 W=120 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 250 0 0 {name=l185 lab=vb_casc}
C {lab_pin.sym} 0 220 0 0 {name=l186 lab=pg}
C {lab_pin.sym} 40 190 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 40 220 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 340 0 0 {name=MRD L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 40 310 0 0 {name=l189 lab=vb_casc}
C {lab_pin.sym} 0 340 0 0 {name=l190 lab=vb_casc}
C {lab_pin.sym} 40 370 0 0 {name=l191 lab=nra}
C {lab_pin.sym} 40 340 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 40 440 0 0 {name=RA L=19 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 40 410 0 0 {name=l193 lab=nra}
C {lab_pin.sym} 40 470 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l195 lab=vss}
T {pl: MNL copies the core current into MPL, twelve 20/1 um fingers, a sixth of the pg density, so the XMPG leg keeps 50 mV of Vds above Vdsat with vg_cg 0.2 V under the supply at 125 C} 0 -1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -1080 0 0 {name=MPL L=1 W=240 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -1050 0 0 {name=l198 lab=pl}
C {lab_pin.sym} 0 -1080 0 0 {name=l199 lab=pl}
C {lab_pin.sym} 40 -1110 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 40 -1080 0 0 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1080 0 0 {name=MNL L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1110 0 0 {name=l202 lab=pl}
C {lab_pin.sym} 180 -1080 0 0 {name=l203 lab=ng}
C {lab_pin.sym} 220 -1050 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 220 -1080 0 0 {name=l205 lab=vss}
T {Filter capacitors as square MIM plates of at most 30 um, the largest that the kit's generator draws: CFG 9 x 24 um (10.4 pF), CFK and CFB 4 x 25.5 um, CFC and CFA 4 x 20 um} 1400 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -680 0 0 {name=CFG1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -710 0 0 {name=l300 lab=vg_cg}
C {lab_pin.sym} 1400 -650 0 0 {name=l301 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -680 0 0 {name=CFG2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 -710 0 0 {name=l302 lab=vg_cg}
C {lab_pin.sym} 1460 -650 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -680 0 0 {name=CFG3 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 -710 0 0 {name=l304 lab=vg_cg}
C {lab_pin.sym} 1520 -650 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -680 0 0 {name=CFG4 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1580 -710 0 0 {name=l306 lab=vg_cg}
C {lab_pin.sym} 1580 -650 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -680 0 0 {name=CFG5 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 -710 0 0 {name=l308 lab=vg_cg}
C {lab_pin.sym} 1640 -650 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -680 0 0 {name=CFG6 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -710 0 0 {name=l310 lab=vg_cg}
C {lab_pin.sym} 1700 -650 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -680 0 0 {name=CFG7 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 -710 0 0 {name=l312 lab=vg_cg}
C {lab_pin.sym} 1760 -650 0 0 {name=l313 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -680 0 0 {name=CFG8 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -710 0 0 {name=l314 lab=vg_cg}
C {lab_pin.sym} 1820 -650 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 -680 0 0 {name=CFG9 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 -710 0 0 {name=l316 lab=vg_cg}
C {lab_pin.sym} 1880 -650 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -560 0 0 {name=CFK1 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -590 0 0 {name=l318 lab=vb_sink}
C {lab_pin.sym} 1400 -530 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -560 0 0 {name=CFK2 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 -590 0 0 {name=l320 lab=vb_sink}
C {lab_pin.sym} 1460 -530 0 0 {name=l321 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -560 0 0 {name=CFK3 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 -590 0 0 {name=l322 lab=vb_sink}
C {lab_pin.sym} 1520 -530 0 0 {name=l323 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -560 0 0 {name=CFK4 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1580 -590 0 0 {name=l324 lab=vb_sink}
C {lab_pin.sym} 1580 -530 0 0 {name=l325 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -440 0 0 {name=CFB1 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -470 0 0 {name=l326 lab=vb_buf}
C {lab_pin.sym} 1400 -410 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -440 0 0 {name=CFB2 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 -470 0 0 {name=l328 lab=vb_buf}
C {lab_pin.sym} 1460 -410 0 0 {name=l329 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -440 0 0 {name=CFB3 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 -470 0 0 {name=l330 lab=vb_buf}
C {lab_pin.sym} 1520 -410 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -440 0 0 {name=CFB4 model=cap_mim_m3_1 W=25.5 L=25.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1580 -470 0 0 {name=l332 lab=vb_buf}
C {lab_pin.sym} 1580 -410 0 0 {name=l333 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -320 0 0 {name=CFC1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -350 0 0 {name=l334 lab=vb_cs}
C {lab_pin.sym} 1400 -290 0 0 {name=l335 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -320 0 0 {name=CFC2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 -350 0 0 {name=l336 lab=vb_cs}
C {lab_pin.sym} 1460 -290 0 0 {name=l337 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -320 0 0 {name=CFC3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 -350 0 0 {name=l338 lab=vb_cs}
C {lab_pin.sym} 1520 -290 0 0 {name=l339 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -320 0 0 {name=CFC4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1580 -350 0 0 {name=l340 lab=vb_cs}
C {lab_pin.sym} 1580 -290 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=CFA1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l342 lab=vb_casc}
C {lab_pin.sym} 1400 -170 0 0 {name=l343 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -200 0 0 {name=CFA2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 0 {name=l344 lab=vb_casc}
C {lab_pin.sym} 1460 -170 0 0 {name=l345 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -200 0 0 {name=CFA3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l346 lab=vb_casc}
C {lab_pin.sym} 1520 -170 0 0 {name=l347 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -200 0 0 {name=CFA4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1580 -230 0 0 {name=l348 lab=vb_casc}
C {lab_pin.sym} 1580 -170 0 0 {name=l349 lab=vss}
