v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output source follower} 0 -360 0 0 0.5 0.5 {}
T {M_FOL: 360 um in 72 fingers, body on source in its own p-well; the low density keeps its Vgs down, so the sink stays in saturation at 1.62 V and 125 C} 0 -300 0 0 0.25 0.25 {}
T {M_SINK: 4 buffer-sink units of 80/0.45 um, 5.7 mA from the 0.7 mA reference in the bias block; the long channel lowers their transconductance, so less of their noise reaches the output} 0 -270 0 0 0.25 0.25 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=vb}
C {iopin.sym} -200 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 L=0.15 W=360 nf=72 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M2 L=0.45 W=80 nf=16 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vb}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M3 L=0.45 W=80 nf=16 model=nfet_01v8_lvt}
C {lab_pin.sym} 120 70 0 0 {name=l9 lab=out}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=vb}
C {lab_pin.sym} 120 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M4 L=0.45 W=80 nf=16 model=nfet_01v8_lvt}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=out}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M5 L=0.45 W=80 nf=16 model=nfet_01v8_lvt}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=out}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=vb}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=vss}
