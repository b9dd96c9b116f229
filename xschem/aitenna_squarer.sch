v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output squarer} -400 -360 0 0 0.5 0.5 {}
T {A PMOS pair with its gates coupled from outp and outn and both drains on ncs: the odd terms of the two devices cancel, and their square term enters outn only, with the opposite sign to the CS stage's own a2} -400 -300 0 0 0.25 0.25 {}
T {MSQP, MSQN: 108/0.25 um in 24 fingers each, set on the extracted core, where the outputs' delay leaves a quadrature residual that a wider pair does not remove; wider still, the pair's fourth-order term makes IM2 grow faster than 2:1 at ff_cold. The outputs swing about 4.4 times the CS gate, so each device needs only about 1 % of the CS gm} -400 -270 0 0 0.25 0.25 {}
T {L = 0.25 um, because both drains swing with ncs, and at 0.15 um the drain terms give the pair a cubic as large as one device's} -400 -240 0 0 0.25 0.25 {}
T {CSQP, CSQN: m3 and m4 MIM stacked, 30 x 30 um, about 3.6 pF against about 0.25 pF of gate, bottom plates on the gates; RSQP, RSQN: about 27 kohm (L = 25 um), so the coupling corner is near 1.6 MHz, far below the FM pair} -400 -210 0 0 0.25 0.25 {}
T {MSQI under MSQK: one CS finger under a half-width cascode, at the CS stage's own density, so the pair's a2 follows the CS stage's over the corners; MSQR mirrors it to the pair at 2.4 times its width. With en low vb_cs is at vss and the squarer draws nothing} -400 -180 0 0 0.25 0.25 {}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -90 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=vb_cs}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=vb_casc}
C {opin.sym} -300 -120 0 0 {name=p5 lab=ncs}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MSQP L=0.25 W=108 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=ncs}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=sqp}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MSQN L=0.25 W=108 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l5 lab=ncs}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=sqn}
C {lab_pin.sym} 220 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 100 0 0 {name=CSQP1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 70 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -300 130 0 0 {name=l10 lab=sqp}
C {sky130_fd_pr/cap_mim_m3_2.sym} -240 100 0 0 {name=CSQP2 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -240 70 0 0 {name=l11 lab=sqp}
C {lab_pin.sym} -240 130 0 0 {name=l12 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 100 0 0 {name=CSQN1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 70 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -160 130 0 0 {name=l14 lab=sqn}
C {sky130_fd_pr/cap_mim_m3_2.sym} -100 100 0 0 {name=CSQN2 model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 70 0 0 {name=l15 lab=sqn}
C {lab_pin.sym} -100 130 0 0 {name=l16 lab=outn}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 250 0 0 {name=RSQP L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 220 0 0 {name=l17 lab=sqp}
C {lab_pin.sym} -300 280 0 0 {name=l18 lab=vb_sq}
C {lab_pin.sym} -320 250 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 250 0 0 {name=RSQN L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -160 220 0 0 {name=l20 lab=sqn}
C {lab_pin.sym} -160 280 0 0 {name=l21 lab=vb_sq}
C {lab_pin.sym} -180 250 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MSQR L=0.25 W=45 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=vb_sq}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=vb_sq}
C {lab_pin.sym} 420 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=MSQK L=0.15 W=2 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 220 0 0 {name=l27 lab=vb_sq}
C {lab_pin.sym} 380 250 0 0 {name=l28 lab=vb_casc}
C {lab_pin.sym} 420 280 0 0 {name=l29 lab=nsq}
C {lab_pin.sym} 420 250 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 350 0 0 {name=MSQI L=0.15 W=4 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 320 0 0 {name=l31 lab=nsq}
C {lab_pin.sym} 380 350 0 0 {name=l32 lab=vb_cs}
C {lab_pin.sym} 420 380 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 350 0 0 {name=l34 lab=vss}
