v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 0 -100 0 {}
L 4 100 60 120 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vbp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=vbi dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vfb dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=ct dir=in}
B 5 117.5 57.5 122.5 62.5 {name=vcm_ref dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {ct} -95 -6 0 0 0.2 0.2 {}
T {vbp} 95 -66 0 1 0.2 0.2 {}
T {vbi} 95 -26 0 1 0.2 0.2 {}
T {vfb} 95 14 0 1 0.2 0.2 {}
T {vcm_ref} 95 54 0 1 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 83 0 0 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
