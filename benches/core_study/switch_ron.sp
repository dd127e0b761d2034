* Load switch on-resistance against its pair, @CORNER@, @TEMP@ C, @VDD@ V, wells at the centre tap
.lib @LIB@ @CORNER@
.temp @TEMP@
.param vsup=@VDD@ dv=1m

* BOTH ENDS AND THE WELL AT VDD/2, GATE AT 0 V
vct ct 0 {vsup/2}
va a 0 {vsup/2 + dv/2}
vb b 0 {vsup/2 - dv/2}
v0 a a0 0
v1 a a1 0
v2 a a2 0
v3 a a3 0
xsw0 a0 0 b ct sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=9 m=9
xsw1 a1 0 b ct sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=12 m=12
xsw2 a2 0 b ct sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=15 m=15
xsw3 a3 0 b ct sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=20 m=20

* ONE LOAD UNIT AT THE SAME CORNER
vu u 0 {dv}
xru u 0 0 sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1

.control
set num_threads=1
op
let unit = 1m / (-i(vu))
let units = vector(4)
let units[0] = 70
let units[1] = 54
let units[2] = 42
let units[3] = 32
let ron = vector(4)
let ron[0] = 1m / i(v0)
let ron[1] = 1m / i(v1)
let ron[2] = 1m / i(v2)
let ron[3] = 1m / i(v3)
let pair = units * unit
let share_pct = 100 * ron / pair
print unit
print ron[0] pair[0] share_pct[0]
print ron[1] pair[1] share_pct[1]
print ron[2] pair[2] share_pct[2]
print ron[3] pair[3] share_pct[3]
.endc
.end
