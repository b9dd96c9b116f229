v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Aitenna bias generator: the drawn cell} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=en}
C {opin.sym} -400 -450 0 0 {name=p2 lab=vg_cg}
C {opin.sym} -400 -420 0 0 {name=p3 lab=vb_sink}
C {opin.sym} -400 -390 0 0 {name=p4 lab=vb_cs}
C {opin.sym} -400 -360 0 0 {name=p5 lab=vb_casc}
C {opin.sym} -400 -330 0 0 {name=p6 lab=vb_buf}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=vss}
C {aitenna_bias.sym} 0 -400 0 0 {name=xbias}
C {lab_pin.sym} -120 -460 0 0 {name=l1 lab=en}
C {lab_pin.sym} 120 -460 0 1 {name=l2 lab=vg_cg}
C {lab_pin.sym} 120 -440 0 1 {name=l3 lab=vb_sink}
C {lab_pin.sym} 120 -420 0 1 {name=l4 lab=vb_cs}
C {lab_pin.sym} 120 -400 0 1 {name=l5 lab=vb_casc}
C {lab_pin.sym} 120 -380 0 1 {name=l6 lab=vb_buf}
C {lab_pin.sym} 120 -360 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 120 -340 0 1 {name=l8 lab=vss}
