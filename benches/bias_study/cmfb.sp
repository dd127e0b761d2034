* CMFB loop of the whole pga, cut at the gates of M14
.lib @LIB@ @CORNER@
.include @ROOT@/design/pga_gm/pga_gm.spice
.include @CORE@
.include @NETLIST@
.temp @TEMP@
.param vsup=@VDD@ av=0 ai=0

* SUPPLY, INPUTS AND CODE
vdd vdd 0 {vsup}
vss vss 0 0
vinp inp 0 {vsup/2}
vinn inn 0 {vsup/2}
vb3 b3 0 @B3@
vb2 b2 0 @B2@
vb1 b1 0 @B1@
vb0 b0 0 @B0@
vrs rs 0 @RS@
cop outp 0 2p
con outn 0 2p

* THE TWO CELLS OF PGA, WITH VFB OF PGA_CORE (THE M14 GATES) ON ITS OWN NET
xcore inp inn outp outn b3 b2 b1 b0 rs vbp vbi vfbg ct vdd vss pga_core
xbias vbp vbi vfb ct vcm_ref vdd vss pga_bias

* LOOP PROBE: VI FROM THE OTA OUTPUT (X) TO THE GATES (Y), II INTO X
vi vfbg vfb dc 0 ac {av}
ii 0 vfb dc 0 ac {ai}

.control
set num_threads=1
op
let cm = (v(outp) + v(outn))/2
print cm
print v(ct) v(vfb) v(vbi) v(outp) v(outn)
print @m.xcore.xm14p.msky130_fd_pr__nfet_01v8[id] @m.xcore.xm14n.msky130_fd_pr__nfet_01v8[id]
print @m.xcore.xm14p.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xm14p.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xcore.xm12p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xgm.xm8p.msky130_fd_pr__nfet_01v8[id]
print @m.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]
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

* A SECOND CROSSING AND THE GAIN MARGIN
meas ac fu_last when vdb(loopgain)=0 fall=last
meas ac f180 when phase=-180 fall=1
meas ac g180 find vdb(loopgain) at=f180
let gm = -g180
print gm
.endc
.end
