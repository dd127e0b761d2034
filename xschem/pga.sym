v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -160 140 -160 {}
L 4 140 -160 140 160 {}
L 4 140 160 -140 160 {}
L 4 -140 160 -140 -160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -160 -120 -140 -120 {}
L 4 -160 -80 -140 -80 {}
L 4 140 -120 160 -120 {}
L 4 140 -80 160 -80 {}
L 4 -160 -40 -140 -40 {}
L 4 -160 0 -140 0 {}
L 4 -160 40 -140 40 {}
L 4 -160 80 -140 80 {}
L 4 -160 120 -140 120 {}
L 4 140 -40 160 -40 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 -162.5 -122.5 -157.5 -117.5 {name=inp dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=inn dir=in}
B 5 157.5 -122.5 162.5 -117.5 {name=outp dir=out}
B 5 157.5 -82.5 162.5 -77.5 {name=outn dir=out}
B 5 -162.5 -42.5 -157.5 -37.5 {name=b3 dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=b2 dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=b1 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=b0 dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=rs dir=in}
B 5 157.5 -42.5 162.5 -37.5 {name=vcm_ref dir=out}
T {vdd} -10 -155 0 0 0.2 0.2 {}
T {vss} -10 143 0 0 0.2 0.2 {}
T {inp} -135 -126 0 0 0.2 0.2 {}
T {inn} -135 -86 0 0 0.2 0.2 {}
T {outp} 135 -126 0 1 0.2 0.2 {}
T {outn} 135 -86 0 1 0.2 0.2 {}
T {b3} -135 -46 0 0 0.2 0.2 {}
T {b2} -135 -6 0 0 0.2 0.2 {}
T {b1} -135 34 0 0 0.2 0.2 {}
T {b0} -135 74 0 0 0.2 0.2 {}
T {rs} -135 114 0 0 0.2 0.2 {}
T {vcm_ref} 135 -46 0 1 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 145 -180 0 0 0.2 0.2 {}
