v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -220 140 -220 {}
L 4 140 -220 140 220 {}
L 4 140 220 -140 220 {}
L 4 -140 220 -140 -220 {}
L 4 -160 -180 -140 -180 {}
L 4 -160 -140 -140 -140 {}
L 4 140 -180 160 -180 {}
L 4 140 -140 160 -140 {}
L 4 -160 -100 -140 -100 {}
L 4 -160 -60 -140 -60 {}
L 4 -160 -20 -140 -20 {}
L 4 -160 20 -140 20 {}
L 4 -160 60 -140 60 {}
L 4 -160 100 -140 100 {}
L 4 -160 140 -140 140 {}
L 4 -160 180 -140 180 {}
L 4 140 -100 160 -100 {}
L 4 0 -240 0 -220 {}
L 4 0 220 0 240 {}
B 5 -162.5 -182.5 -157.5 -177.5 {name=inp dir=in}
B 5 -162.5 -142.5 -157.5 -137.5 {name=inn dir=in}
B 5 157.5 -182.5 162.5 -177.5 {name=outp dir=out}
B 5 157.5 -142.5 162.5 -137.5 {name=outn dir=out}
B 5 -162.5 -102.5 -157.5 -97.5 {name=b3 dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=b2 dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=b1 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=b0 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=rs dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=vbp dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=vbi dir=in}
B 5 -162.5 177.5 -157.5 182.5 {name=vfb dir=in}
B 5 157.5 -102.5 162.5 -97.5 {name=ct dir=out}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
T {inp} -135 -186 0 0 0.2 0.2 {}
T {inn} -135 -146 0 0 0.2 0.2 {}
T {outp} 135 -186 0 1 0.2 0.2 {}
T {outn} 135 -146 0 1 0.2 0.2 {}
T {b3} -135 -106 0 0 0.2 0.2 {}
T {b2} -135 -66 0 0 0.2 0.2 {}
T {b1} -135 -26 0 0 0.2 0.2 {}
T {b0} -135 14 0 0 0.2 0.2 {}
T {rs} -135 54 0 0 0.2 0.2 {}
T {vbp} -135 94 0 0 0.2 0.2 {}
T {vbi} -135 134 0 0 0.2 0.2 {}
T {vfb} -135 174 0 0 0.2 0.2 {}
T {ct} 135 -106 0 1 0.2 0.2 {}
T {vdd} -10 -215 0 0 0.2 0.2 {}
T {vss} -10 203 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 145 -240 0 0 0.2 0.2 {}
