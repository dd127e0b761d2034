v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_bias, reference, bias lines, common-mode references and CMFB amplifier of the PGA} -200 -700 0 0 0.6 0.6 {}
T {W, L and nf are filled in by pinsize views from design/pga_bias/sizing.toml.} -200 -650 0 0 0.3 0.3 {}
T {vbp: gates of pfet_01v8_lvt sources of L = 1 um, 5 uA per 5 um finger (M2, M12)} -200 -600 0 0 0.3 0.3 {}
T {vbp_ota: gates of the pfet_01v8_lvt OTA tail and level-shift sources, 0.625 uA per 5/2 finger} -200 -570 0 0 0.3 0.3 {}
T {vbn: gates of nfet_01v8 mirrors of L = 2 um, 5 uA per 5/2 finger (reference core)} -200 -540 0 0 0.3 0.3 {}
T {vbi: DC gate bias of the nfet_01v8_lvt input devices M1, through 800 kOhm} -200 -510 0 0 0.3 0.3 {}
T {vfb: gates of the nfet_01v8 trim sinks M14, 0.5 uA per 5/1 finger at VDD/2} -200 -480 0 0 0.3 0.3 {}
T {vcm_ref: VDD/2 for the channel filter; vq: VDD/4 for the OTA only} -200 -450 0 0 0.3 0.3 {}
T {REFERENCE CORE AND START-UP} -200 -430 0 0 0.4 0.4 {}
T {10 UA OUTPUT, OTA TAIL LINE AND VBI REPLICA} -200 290 0 0 0.4 0.4 {}
T {CMFB OTA} -200 750 0 0 0.4 0.4 {}
T {LEVEL SHIFT OF THE OTA LOADS} -200 980 0 0 0.4 0.4 {}
T {COMMON-MODE STRINGS AND SENSE DIVIDER} -200 1210 0 0 0.4 0.4 {}
N 20 -330 20 -360 {lab=vdd}
N 20 -270 20 -240 {lab=vbp}
N -20 -300 -60 -300 {lab=vbp}
N 20 -300 60 -300 {lab=vdd}
N 260 -330 260 -360 {lab=vdd}
N 260 -270 260 -240 {lab=vbn}
N 220 -300 180 -300 {lab=vbp}
N 260 -300 300 -300 {lab=vdd}
N 500 -330 500 -360 {lab=vbn}
N 500 -270 500 -240 {lab=vss}
N 460 -300 420 -300 {lab=vbn}
N 500 -300 540 -300 {lab=vss}
N 740 -330 740 -360 {lab=vbp}
N 740 -270 740 -240 {lab=rsrc}
N 700 -300 660 -300 {lab=vbn}
N 740 -300 780 -300 {lab=vss}
N 980 -330 980 -360 {lab=vbp}
N 980 -270 980 -240 {lab=vbn}
N 940 -300 900 -300 {lab=su}
N 980 -300 1020 -300 {lab=vss}
N 1220 -330 1220 -360 {lab=vdd}
N 1220 -270 1220 -240 {lab=su}
N 1180 -300 1140 -300 {lab=vbn}
N 1220 -300 1260 -300 {lab=vdd}
N 1460 -330 1460 -360 {lab=su}
N 1460 -270 1460 -240 {lab=vss}
N 1420 -300 1380 -300 {lab=vbn}
N 1460 -300 1500 -300 {lab=vss}
N 1680 -330 1680 -360 {lab=rr[1:REF_UNITS__COUNT__LESS1],vss}
N 1680 -270 1680 -240 {lab=rsrc,rr[1:REF_UNITS__COUNT__LESS1]}
N 1660 -300 1620 -300 {lab=vss}
N 20 390 20 360 {lab=vbp_ota}
N 20 450 20 480 {lab=vss}
N -20 420 -60 420 {lab=vbn}
N 20 420 60 420 {lab=vss}
N 260 390 260 360 {lab=trep}
N 260 450 260 480 {lab=vbp_ota}
N 220 420 180 420 {lab=vq}
N 260 420 300 420 {lab=trep}
N 500 390 500 360 {lab=vdd}
N 500 450 500 480 {lab=trep}
N 460 420 420 420 {lab=vbp_ota}
N 500 420 540 420 {lab=vdd}
N 740 390 740 360 {lab=vdd}
N 740 450 740 480 {lab=vr}
N 700 420 660 420 {lab=vbp}
N 740 420 780 420 {lab=vdd}
N 980 390 980 360 {lab=vr}
N 980 450 980 480 {lab=vbi}
N 940 420 900 420 {lab=vbp}
N 980 420 1020 420 {lab=vdd}
N 1220 390 1220 360 {lab=vbi}
N 1220 450 1220 480 {lab=vbis}
N 1180 420 1140 420 {lab=vbi}
N 1220 420 1260 420 {lab=vss}
N 1440 390 1440 360 {lab=rv[1:VBI_UNITS__COUNT__LESS1],vss}
N 1440 450 1440 480 {lab=vbis,rv[1:VBI_UNITS__COUNT__LESS1]}
N 1420 420 1380 420 {lab=vss}
N 20 850 20 820 {lab=vdd}
N 20 910 20 940 {lab=tail}
N -20 880 -60 880 {lab=vbp_ota}
N 20 880 60 880 {lab=vdd}
N 260 850 260 820 {lab=tail}
N 260 910 260 940 {lab=da}
N 220 880 180 880 {lab=ctdiv}
N 260 880 300 880 {lab=tail}
N 500 850 500 820 {lab=tail}
N 500 910 500 940 {lab=db}
N 460 880 420 880 {lab=vq}
N 500 880 540 880 {lab=tail}
N 740 850 740 820 {lab=db}
N 740 910 740 940 {lab=vss}
N 700 880 660 880 {lab=vfb}
N 740 880 780 880 {lab=vss}
N 980 850 980 820 {lab=da}
N 980 910 980 940 {lab=vss}
N 940 880 900 880 {lab=oa}
N 980 880 1020 880 {lab=vss}
N 1220 850 1220 820 {lab=db}
N 1220 910 1220 940 {lab=vss}
N 1180 880 1140 880 {lab=oa}
N 1220 880 1260 880 {lab=vss}
N 0 1310 0 1280 {lab=c1}
N 0 1370 0 1400 {lab=vdd}
N -20 1340 -60 1340 {lab=vss}
N 240 1310 240 1280 {lab=vcm_ref}
N 240 1370 240 1400 {lab=c1}
N 220 1340 180 1340 {lab=vss}
N 480 1310 480 1280 {lab=c3}
N 480 1370 480 1400 {lab=vcm_ref}
N 460 1340 420 1340 {lab=vss}
N 720 1310 720 1280 {lab=vss}
N 720 1370 720 1400 {lab=c3}
N 700 1340 660 1340 {lab=vss}
N 960 1310 960 1280 {lab=q1}
N 960 1370 960 1400 {lab=vdd}
N 940 1340 900 1340 {lab=vss}
N 1200 1310 1200 1280 {lab=q2}
N 1200 1370 1200 1400 {lab=q1}
N 1180 1340 1140 1340 {lab=vss}
N 1440 1310 1440 1280 {lab=vq}
N 1440 1370 1440 1400 {lab=q2}
N 1420 1340 1380 1340 {lab=vss}
N 1680 1310 1680 1280 {lab=vss}
N 1680 1370 1680 1400 {lab=vq}
N 1660 1340 1620 1340 {lab=vss}
N 1920 1310 1920 1280 {lab=rd1[1:DIVIDER_UNITS__COUNT__LESS1],ctdiv}
N 1920 1370 1920 1400 {lab=ct,rd1[1:DIVIDER_UNITS__COUNT__LESS1]}
N 1900 1340 1860 1340 {lab=vss}
N 2160 1310 2160 1280 {lab=rd2[1:DIVIDER_UNITS__COUNT__LESS1],vss}
N 2160 1370 2160 1400 {lab=ctdiv,rd2[1:DIVIDER_UNITS__COUNT__LESS1]}
N 2140 1340 2100 1340 {lab=vss}
N 2400 1310 2400 1280 {lab=ct}
N 2400 1370 2400 1400 {lab=ctdiv}
N 2640 1310 2640 1280 {lab=ctdiv}
N 2640 1370 2640 1400 {lab=vss}
N -500 -240 -420 -240 {lab=vbp}
N -500 -180 -420 -180 {lab=vbi}
N -500 -120 -420 -120 {lab=vfb}
N -500 -60 -420 -60 {lab=ct}
N -500 0 -420 0 {lab=vcm_ref}
N -500 60 -420 60 {lab=vdd}
N -500 120 -420 120 {lab=vss}
N 1460 850 1460 820 {lab=vdd}
N 1460 910 1460 940 {lab=oa}
N 1420 880 1380 880 {lab=vbp_ota}
N 1460 880 1500 880 {lab=vdd}
N 1700 850 1700 820 {lab=vdd}
N 1700 910 1700 940 {lab=vfb}
N 1660 880 1620 880 {lab=vbp_ota}
N 1700 880 1740 880 {lab=vdd}
N 0 1070 0 1040 {lab=ra[1:SHIFT_UNITS__COUNT__LESS1],da}
N 0 1130 0 1160 {lab=oa,ra[1:SHIFT_UNITS__COUNT__LESS1]}
N -20 1100 -60 1100 {lab=vss}
N 2160 1070 2160 1040 {lab=rb[1:SHIFT_UNITS__COUNT__LESS1],db}
N 2160 1130 2160 1160 {lab=vfb,rb[1:SHIFT_UNITS__COUNT__LESS1]}
N 2140 1100 2100 1100 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1
W=MPR_WF
L=MPR_L
nf=1
mult=MPR_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l2 sel=true lab=vbp}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l3 sel=true lab=vbp}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l4 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=MP2
W=MPR_WF
L=MPR_L
nf=1
mult=MPR_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -360 0 0 {name=l5 sel=true lab=vdd}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l6 sel=true lab=vbn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l7 sel=true lab=vbp}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l8 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=MN1
W=MNR_WF
L=MNR_L
nf=1
mult=MNR_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -360 0 0 {name=l9 sel=true lab=vbn}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l10 sel=true lab=vss}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l11 sel=true lab=vbn}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l12 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=MN2
W=MNK_WF
L=MNK_L
nf=1
mult=MNK_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l13 sel=true lab=vbp}
C {devices/lab_pin.sym} 740 -240 0 0 {name=l14 sel=true lab=rsrc}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l15 sel=true lab=vbn}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l16 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -300 0 0 {name=MS1
W=MSK_WF
L=MSK_L
nf=1
mult=MSK_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l17 sel=true lab=vbp}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l18 sel=true lab=vbn}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l19 sel=true lab=su}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l20 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MS2
W=MSP_WF
L=MSP_L
nf=1
mult=MSP_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l21 sel=true lab=vdd}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l22 sel=true lab=su}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l23 sel=true lab=vbn}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l24 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -300 0 0 {name=MS3
W=MSN_WF
L=MSN_L
nf=1
mult=MSN_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -360 0 0 {name=l25 sel=true lab=su}
C {devices/lab_pin.sym} 1460 -240 0 0 {name=l26 sel=true lab=vss}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l27 sel=true lab=vbn}
C {devices/lab_pin.sym} 1500 -300 0 1 {name=l28 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 -300 0 0 {name=RR[1:REF_UNITS__COUNT]
W=RU_W
L=RU_L
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -360 0 0 {name=l29 sel=true lab=rr[1:REF_UNITS__COUNT__LESS1],vss}
C {devices/lab_pin.sym} 1680 -240 0 0 {name=l30 sel=true lab=rsrc,rr[1:REF_UNITS__COUNT__LESS1]}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l31 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN3
W=MNO_WF
L=MNO_L
nf=1
mult=MNO_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 360 0 0 {name=l80 sel=true lab=vbp_ota}
C {devices/lab_pin.sym} 20 480 0 0 {name=l81 sel=true lab=vss}
C {devices/lab_pin.sym} -60 420 0 0 {name=l82 sel=true lab=vbn}
C {devices/lab_pin.sym} 60 420 0 1 {name=l83 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 420 0 0 {name=MP8
W=MPQ_WF
L=MPQ_L
nf=1
mult=MPQ_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 360 0 0 {name=l84 sel=true lab=trep}
C {devices/lab_pin.sym} 260 480 0 0 {name=l85 sel=true lab=vbp_ota}
C {devices/lab_pin.sym} 180 420 0 0 {name=l86 sel=true lab=vq}
C {devices/lab_pin.sym} 300 420 0 1 {name=l87 sel=true lab=trep}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 420 0 0 {name=MP3
W=MPO_WF
L=MPO_L
nf=1
mult=MPO_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 360 0 0 {name=l88 sel=true lab=vdd}
C {devices/lab_pin.sym} 500 480 0 0 {name=l89 sel=true lab=trep}
C {devices/lab_pin.sym} 420 420 0 0 {name=l90 sel=true lab=vbp_ota}
C {devices/lab_pin.sym} 540 420 0 1 {name=l91 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 420 0 0 {name=MP5A
W=MPV_WF
L=MPV_L
nf=1
mult=MPV_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 360 0 0 {name=l92 sel=true lab=vdd}
C {devices/lab_pin.sym} 740 480 0 0 {name=l93 sel=true lab=vr}
C {devices/lab_pin.sym} 660 420 0 0 {name=l94 sel=true lab=vbp}
C {devices/lab_pin.sym} 780 420 0 1 {name=l95 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 420 0 0 {name=MP5B
W=MPV_WF
L=MPV_L
nf=1
mult=MPV_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 360 0 0 {name=l96 sel=true lab=vr}
C {devices/lab_pin.sym} 980 480 0 0 {name=l97 sel=true lab=vbi}
C {devices/lab_pin.sym} 900 420 0 0 {name=l98 sel=true lab=vbp}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l99 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 420 0 0 {name=MN4
W=MNV_WF
L=MNV_L
nf=1
mult=MNV_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l100 sel=true lab=vbi}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l101 sel=true lab=vbis}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l102 sel=true lab=vbi}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l103 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 420 0 0 {name=RV[1:VBI_UNITS__COUNT]
W=RV_W
L=RV_L
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l104 sel=true lab=rv[1:VBI_UNITS__COUNT__LESS1],vss}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l105 sel=true lab=vbis,rv[1:VBI_UNITS__COUNT__LESS1]}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l106 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MP4
W=MPT_WF
L=MPT_L
nf=1
mult=MPT_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 820 0 0 {name=l116 sel=true lab=vdd}
C {devices/lab_pin.sym} 20 940 0 0 {name=l117 sel=true lab=tail}
C {devices/lab_pin.sym} -60 880 0 0 {name=l118 sel=true lab=vbp_ota}
C {devices/lab_pin.sym} 60 880 0 1 {name=l119 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 880 0 0 {name=MP6
W=MPI_WF
L=MPI_L
nf=1
mult=MPI_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 820 0 0 {name=l120 sel=true lab=tail}
C {devices/lab_pin.sym} 260 940 0 0 {name=l121 sel=true lab=da}
C {devices/lab_pin.sym} 180 880 0 0 {name=l122 sel=true lab=ctdiv}
C {devices/lab_pin.sym} 300 880 0 1 {name=l123 sel=true lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 880 0 0 {name=MP7
W=MPI_WF
L=MPI_L
nf=1
mult=MPI_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 820 0 0 {name=l124 sel=true lab=tail}
C {devices/lab_pin.sym} 500 940 0 0 {name=l125 sel=true lab=db}
C {devices/lab_pin.sym} 420 880 0 0 {name=l126 sel=true lab=vq}
C {devices/lab_pin.sym} 540 880 0 1 {name=l127 sel=true lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MN5
W=MNF_WF
L=MNF_L
nf=1
mult=MNF_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 820 0 0 {name=l128 sel=true lab=db}
C {devices/lab_pin.sym} 740 940 0 0 {name=l129 sel=true lab=vss}
C {devices/lab_pin.sym} 660 880 0 0 {name=l130 sel=true lab=vfb}
C {devices/lab_pin.sym} 780 880 0 1 {name=l131 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=MN6
W=MND_WF
L=MND_L
nf=1
mult=MND_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 820 0 0 {name=l132 sel=true lab=da}
C {devices/lab_pin.sym} 980 940 0 0 {name=l133 sel=true lab=vss}
C {devices/lab_pin.sym} 900 880 0 0 {name=l134 sel=true lab=oa}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l135 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=MN7
W=MNM_WF
L=MNM_L
nf=1
mult=MNM_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l136 sel=true lab=db}
C {devices/lab_pin.sym} 1220 940 0 0 {name=l137 sel=true lab=vss}
C {devices/lab_pin.sym} 1140 880 0 0 {name=l138 sel=true lab=oa}
C {devices/lab_pin.sym} 1260 880 0 1 {name=l139 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 880 0 0 {name=MP9
W=MPL_WF
L=MPL_L
nf=1
mult=MPL_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 820 0 0 {name=l181 sel=true lab=vdd}
C {devices/lab_pin.sym} 1460 940 0 0 {name=l182 sel=true lab=oa}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l183 sel=true lab=vbp_ota}
C {devices/lab_pin.sym} 1500 880 0 1 {name=l184 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 880 0 0 {name=MP10
W=MPL_WF
L=MPL_L
nf=1
mult=MPL_NF
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 820 0 0 {name=l185 sel=true lab=vdd}
C {devices/lab_pin.sym} 1700 940 0 0 {name=l186 sel=true lab=vfb}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l187 sel=true lab=vbp_ota}
C {devices/lab_pin.sym} 1740 880 0 1 {name=l188 sel=true lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RA[1:SHIFT_UNITS__COUNT]
W=RV_W
L=RV_L
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1040 0 0 {name=l189 sel=true lab=ra[1:SHIFT_UNITS__COUNT__LESS1],da}
C {devices/lab_pin.sym} 0 1160 0 0 {name=l190 sel=true lab=oa,ra[1:SHIFT_UNITS__COUNT__LESS1]}
C {devices/lab_pin.sym} -60 1100 0 0 {name=l191 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 1100 0 0 {name=RB[1:SHIFT_UNITS__COUNT]
W=RV_W
L=RV_L
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 1040 0 0 {name=l216 sel=true lab=rb[1:SHIFT_UNITS__COUNT__LESS1],db}
C {devices/lab_pin.sym} 2160 1160 0 0 {name=l217 sel=true lab=vfb,rb[1:SHIFT_UNITS__COUNT__LESS1]}
C {devices/lab_pin.sym} 2100 1100 0 0 {name=l218 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1340 0 0 {name=RC1
W=RC_W
L=RC_L
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l140 sel=true lab=c1}
C {devices/lab_pin.sym} 0 1400 0 0 {name=l141 sel=true lab=vdd}
C {devices/lab_pin.sym} -60 1340 0 0 {name=l142 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 240 1340 0 0 {name=RC2
W=RC_W
L=RC_L
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l143 sel=true lab=vcm_ref}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l144 sel=true lab=c1}
C {devices/lab_pin.sym} 180 1340 0 0 {name=l145 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 480 1340 0 0 {name=RC3
W=RC_W
L=RC_L
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l146 sel=true lab=c3}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l147 sel=true lab=vcm_ref}
C {devices/lab_pin.sym} 420 1340 0 0 {name=l148 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 720 1340 0 0 {name=RC4
W=RC_W
L=RC_L
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l149 sel=true lab=vss}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l150 sel=true lab=c3}
C {devices/lab_pin.sym} 660 1340 0 0 {name=l151 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 960 1340 0 0 {name=RQ1
W=RQ_W
L=RQ_L
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 1280 0 0 {name=l152 sel=true lab=q1}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l153 sel=true lab=vdd}
C {devices/lab_pin.sym} 900 1340 0 0 {name=l154 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1340 0 0 {name=RQ2
W=RQ_W
L=RQ_L
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 1280 0 0 {name=l155 sel=true lab=q2}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l156 sel=true lab=q1}
C {devices/lab_pin.sym} 1140 1340 0 0 {name=l157 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 1340 0 0 {name=RQ3
W=RQ_W
L=RQ_L
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1280 0 0 {name=l158 sel=true lab=vq}
C {devices/lab_pin.sym} 1440 1400 0 0 {name=l159 sel=true lab=q2}
C {devices/lab_pin.sym} 1380 1340 0 0 {name=l160 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 1340 0 0 {name=RQ4
W=RQ_W
L=RQ_L
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 1280 0 0 {name=l161 sel=true lab=vss}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l162 sel=true lab=vq}
C {devices/lab_pin.sym} 1620 1340 0 0 {name=l163 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1920 1340 0 0 {name=RD1[1:DIVIDER_UNITS__COUNT]
W=RQ_W
L=RQ_L
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 1280 0 0 {name=l164 sel=true lab=rd1[1:DIVIDER_UNITS__COUNT__LESS1],ctdiv}
C {devices/lab_pin.sym} 1920 1400 0 0 {name=l165 sel=true lab=ct,rd1[1:DIVIDER_UNITS__COUNT__LESS1]}
C {devices/lab_pin.sym} 1860 1340 0 0 {name=l166 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2160 1340 0 0 {name=RD2[1:DIVIDER_UNITS__COUNT]
W=RQ_W
L=RQ_L
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 1280 0 0 {name=l167 sel=true lab=rd2[1:DIVIDER_UNITS__COUNT__LESS1],vss}
C {devices/lab_pin.sym} 2160 1400 0 0 {name=l168 sel=true lab=ctdiv,rd2[1:DIVIDER_UNITS__COUNT__LESS1]}
C {devices/lab_pin.sym} 2100 1340 0 0 {name=l169 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1340 0 0 {name=CD1 model=cap_mim_m3_1 W=CDT_W L=CDT_L MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1280 0 0 {name=l170 sel=true lab=ct}
C {devices/lab_pin.sym} 2400 1400 0 0 {name=l171 sel=true lab=ctdiv}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 1340 0 0 {name=CD2 model=cap_mim_m3_1 W=CDB_W L=CDB_L MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1280 0 0 {name=l172 sel=true lab=ctdiv}
C {devices/lab_pin.sym} 2640 1400 0 0 {name=l173 sel=true lab=vss}
C {devices/opin.sym} -500 -240 0 1 {name=p1 lab=vbp sim_pinnumber=1}
C {devices/lab_pin.sym} -420 -240 0 1 {name=l174 sel=true lab=vbp}
C {devices/opin.sym} -500 -180 0 1 {name=p2 lab=vbi sim_pinnumber=2}
C {devices/lab_pin.sym} -420 -180 0 1 {name=l175 sel=true lab=vbi}
C {devices/opin.sym} -500 -120 0 1 {name=p3 lab=vfb sim_pinnumber=3}
C {devices/lab_pin.sym} -420 -120 0 1 {name=l176 sel=true lab=vfb}
C {devices/ipin.sym} -500 -60 0 0 {name=p4 lab=ct sim_pinnumber=4}
C {devices/lab_pin.sym} -420 -60 0 1 {name=l177 sel=true lab=ct}
C {devices/opin.sym} -500 0 0 1 {name=p5 lab=vcm_ref sim_pinnumber=5}
C {devices/lab_pin.sym} -420 0 0 1 {name=l178 sel=true lab=vcm_ref}
C {devices/iopin.sym} -500 60 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {devices/lab_pin.sym} -420 60 0 1 {name=l179 sel=true lab=vdd}
C {devices/iopin.sym} -500 120 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {devices/lab_pin.sym} -420 120 0 1 {name=l180 sel=true lab=vss}
