v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=rfin dir=in}
L 4 -120 -20 -100 -20 {}
T {rfin} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vg_cg dir=in}
L 4 -120 0 -100 0 {}
T {vg_cg} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vb_sink dir=in}
L 4 -120 20 -100 20 {}
T {vb_sink} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ncg dir=out}
L 4 100 -20 120 -20 {}
T {ncg} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
L 4 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 100 20 120 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
T {@symname} -60 45 0 0 0.25 0.25 {}
T {@name} -60 -65 0 0 0.25 0.25 {}
