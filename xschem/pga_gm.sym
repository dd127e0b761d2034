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
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=gp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=gn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=vbp dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=rs dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {gp} -95 -66 0 0 0.2 0.2 {}
T {gn} -95 -26 0 0 0.2 0.2 {}
T {vbp} -95 14 0 0 0.2 0.2 {}
T {rs} -95 54 0 0 0.2 0.2 {}
T {outp} 95 -26 0 1 0.2 0.2 {}
T {outn} 95 14 0 1 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 83 0 0 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
