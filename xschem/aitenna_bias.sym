v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=en dir=in}
L 4 -120 -60 -100 -60 {}
T {en} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vg_cg dir=out}
L 4 100 -60 120 -60 {}
T {vg_cg} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=vb_sink dir=out}
L 4 100 -40 120 -40 {}
T {vb_sink} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vb_cs dir=out}
L 4 100 -20 120 -20 {}
T {vb_cs} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vb_casc dir=out}
L 4 100 0 120 0 {}
T {vb_casc} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vb_buf dir=out}
L 4 100 20 120 20 {}
T {vb_buf} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 4 100 40 120 40 {}
T {vdd} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 4 100 60 120 60 {}
T {vss} 95 54 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -60 -105 0 0 0.25 0.25 {}
