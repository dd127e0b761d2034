* pga_core with stand-ins for pga_bias; needs vsup and the models
.include @ROOT@/design/pga_gm/pga_gm.spice
.include @ROOT@/design/pga_core/pga_core.spice

* SUPPLY, pga_core drawn through vmeas
vdd vdd 0 {vsup}
vss vss 0 0
vmeas vdd vddc 0

* VBP, ONE 5 UM FINGER AT 5 UA
ibp vbp 0 5u
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* VBI, ONE M1 FINGER AT 2.5 UA OVER 72 KOHM
ibi vdd vbi 2.5u
xmbi vbi vbi sbi vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
rbi sbi 0 72k

* VFB, A 5 UM M14 FINGER AT 0.5 UA PLUS 20 TIMES THE COMMON-MODE ERROR
ifr vdd vfr 0.5u
xmfr vfr vfr vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
efb vfb 0 vol='v(vfr) + 20*(v(ct) - vsup/2)'

* DIFFERENTIAL INPUT AT VDD/2
vcm cm 0 {vsup/2}
vid id 0 dc 0 ac 1
einp inp cm id 0 0.5
einn inn cm id 0 -0.5

* CODE BITS, SET FROM THE CONTROL BLOCK
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vrs rs 0 {vsup}

xdut inp inn outp outn b3 b2 b1 b0 rs vbp vbi vfb ct vddc vss pga_core
cop outp 0 2p
con outn 0 2p
