* CMFB loop of pga_bias with pga_gm, M12, M14 and the highest-gain load
.lib @LIB@ @CORNER@
.include @ROOT@/design/pga_gm/pga_gm.spice
.include @NETLIST@
.temp @TEMP@
.param vsup=@VDD@ av=0 ai=0

* SUPPLY AND CODE
vdd vdd 0 {vsup}
vss vss 0 0
vrs rs 0 {vsup}

* BIAS BLOCK AND TRANSCONDUCTOR
xb vbp vbi vfb ct vcm_ref vdd vss pga_bias
rgp gp vbi 800k
rgn gn vbi 800k
xgm gp gn outp outn vbp rs vdd vss pga_gm

* OUTPUT STAGE OF PGA_CORE: M12 ON VBP, M14 ON VFB
xm12p outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=5 m=5
xm12n outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=5 m=5
xm14p outp vfbg vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=7 m=7
xm14n outn vfbg vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=7 m=7

* LOAD: 27 KOHM DIFFERENTIAL WITH CENTRE TAP, 2 PF PER OUTPUT
rlp outp ct 13.5k
rln ct outn 13.5k
clp outp 0 2p
cln outn 0 2p

* LOOP PROBE AT THE M14 GATES: VI FROM THE GATES (Y) TO THE OTA OUTPUT (X), II INTO X
vi vfbg vfb dc 0 ac {av}
ii 0 vfb dc 0 ac {ai}

.control
set num_threads=1
op
let cm = (v(outp) + v(outn))/2
print cm
print v(ct) v(vfb) v(vbi) v(outp) v(outn)
print @m.xm14p.msky130_fd_pr__nfet_01v8[id] @m.xm14n.msky130_fd_pr__nfet_01v8[id]
print @m.xm14p.msky130_fd_pr__nfet_01v8[vds] @m.xm14p.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xm12p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xgm.xm8p.msky130_fd_pr__nfet_01v8[id]
print @m.xb.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]
print i(vdd)

alterparam av=1
alterparam ai=0
reset
ac dec 40 1k 1g
let tv = -v(vfb)/v(vfbg)
alterparam av=0
alterparam ai=1
reset
ac dec 40 1k 1g
let ti = -(1 + i(vi))/i(vi)
let tvi = ac1.tv
let loopgain = (tvi*ti - 1)/(tvi + ti + 2)
let phase = 180/pi*cph(loopgain)
meas ac t0_db find vdb(loopgain) at=1k
meas ac fu when vdb(loopgain)=0
meas ac phase_fu find phase when vdb(loopgain)=0
let pm = 180 + phase_fu
print pm
.endc
.end
