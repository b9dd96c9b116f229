v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Aitenna core: the drawn cell} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=rfin}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=vg_cg}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=vb_sink}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=vb_cs}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=vb_casc}
C {ipin.sym} -400 -330 0 0 {name=p6 lab=vb_buf}
C {opin.sym} -400 -300 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -270 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p10 lab=vss}
C {aitenna_cg.sym} 0 -400 0 0 {name=xcg}
C {lab_pin.sym} -120 -420 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} -120 -400 0 0 {name=l2 lab=vg_cg}
C {lab_pin.sym} -120 -380 0 0 {name=l3 lab=vb_sink}
C {lab_pin.sym} 120 -420 0 1 {name=l4 lab=ncg}
C {lab_pin.sym} 120 -400 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -380 0 1 {name=l6 lab=vss}
C {aitenna_cs.sym} 0 -200 0 0 {name=xcs}
C {lab_pin.sym} -120 -230 0 0 {name=l7 lab=rfin}
C {lab_pin.sym} -120 -210 0 0 {name=l8 lab=vb_cs}
C {lab_pin.sym} -120 -190 0 0 {name=l9 lab=vb_casc}
C {lab_pin.sym} 120 -230 0 1 {name=l10 lab=ncs}
C {lab_pin.sym} 120 -210 0 1 {name=l11 lab=gcs}
C {lab_pin.sym} 120 -190 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 120 -170 0 1 {name=l13 lab=vss}
C {aitenna_buffer.sym} 400 -400 0 0 {name=xbufp}
C {lab_pin.sym} 280 -420 0 0 {name=l14 lab=ncg}
C {lab_pin.sym} 280 -400 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 280 -380 0 0 {name=l16 lab=vb_buf}
C {lab_pin.sym} 520 -420 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 -400 0 1 {name=l18 lab=vss}
C {aitenna_buffer.sym} 400 -200 0 0 {name=xbufn}
C {lab_pin.sym} 280 -220 0 0 {name=l19 lab=ncs}
C {lab_pin.sym} 280 -200 0 0 {name=l20 lab=outn}
C {lab_pin.sym} 280 -180 0 0 {name=l21 lab=vb_buf}
C {lab_pin.sym} 520 -220 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 520 -200 0 1 {name=l23 lab=vss}
C {aitenna_squarer.sym} 400 0 0 0 {name=xsq}
C {lab_pin.sym} 280 -30 0 0 {name=l24 lab=outp}
C {lab_pin.sym} 280 -10 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 280 10 0 0 {name=l26 lab=vb_cs}
C {lab_pin.sym} 280 30 0 0 {name=l27 lab=vb_casc}
C {lab_pin.sym} 520 -30 0 1 {name=l28 lab=ncs}
C {lab_pin.sym} 520 -10 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 520 10 0 1 {name=l30 lab=vss}
