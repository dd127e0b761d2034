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
N 1680 -330 1680 -360 {lab=rr1}
N 1680 -270 1680 -240 {lab=rsrc}
N 1660 -300 1620 -300 {lab=vss}
N 1920 -330 1920 -360 {lab=rr2}
N 1920 -270 1920 -240 {lab=rr1}
N 1900 -300 1860 -300 {lab=vss}
N 2160 -330 2160 -360 {lab=rr3}
N 2160 -270 2160 -240 {lab=rr2}
N 2140 -300 2100 -300 {lab=vss}
N 2400 -330 2400 -360 {lab=rr4}
N 2400 -270 2400 -240 {lab=rr3}
N 2380 -300 2340 -300 {lab=vss}
N 2640 -330 2640 -360 {lab=rr5}
N 2640 -270 2640 -240 {lab=rr4}
N 2620 -300 2580 -300 {lab=vss}
N 0 -70 0 -100 {lab=rr6}
N 0 -10 0 20 {lab=rr5}
N -20 -40 -60 -40 {lab=vss}
N 240 -70 240 -100 {lab=rr7}
N 240 -10 240 20 {lab=rr6}
N 220 -40 180 -40 {lab=vss}
N 480 -70 480 -100 {lab=rr8}
N 480 -10 480 20 {lab=rr7}
N 460 -40 420 -40 {lab=vss}
N 720 -70 720 -100 {lab=rr9}
N 720 -10 720 20 {lab=rr8}
N 700 -40 660 -40 {lab=vss}
N 960 -70 960 -100 {lab=rr10}
N 960 -10 960 20 {lab=rr9}
N 940 -40 900 -40 {lab=vss}
N 1200 -70 1200 -100 {lab=rr11}
N 1200 -10 1200 20 {lab=rr10}
N 1180 -40 1140 -40 {lab=vss}
N 1440 -70 1440 -100 {lab=rr12}
N 1440 -10 1440 20 {lab=rr11}
N 1420 -40 1380 -40 {lab=vss}
N 1680 -70 1680 -100 {lab=rr13}
N 1680 -10 1680 20 {lab=rr12}
N 1660 -40 1620 -40 {lab=vss}
N 1920 -70 1920 -100 {lab=rr14}
N 1920 -10 1920 20 {lab=rr13}
N 1900 -40 1860 -40 {lab=vss}
N 2160 -70 2160 -100 {lab=rr15}
N 2160 -10 2160 20 {lab=rr14}
N 2140 -40 2100 -40 {lab=vss}
N 2400 -70 2400 -100 {lab=rr16}
N 2400 -10 2400 20 {lab=rr15}
N 2380 -40 2340 -40 {lab=vss}
N 2640 -70 2640 -100 {lab=vss}
N 2640 -10 2640 20 {lab=rr16}
N 2620 -40 2580 -40 {lab=vss}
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
N 1440 390 1440 360 {lab=rv1}
N 1440 450 1440 480 {lab=vbis}
N 1420 420 1380 420 {lab=vss}
N 1680 390 1680 360 {lab=rv2}
N 1680 450 1680 480 {lab=rv1}
N 1660 420 1620 420 {lab=vss}
N 1920 390 1920 360 {lab=rv3}
N 1920 450 1920 480 {lab=rv2}
N 1900 420 1860 420 {lab=vss}
N 2160 390 2160 360 {lab=vss}
N 2160 450 2160 480 {lab=rv3}
N 2140 420 2100 420 {lab=vss}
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
N 1920 1310 1920 1280 {lab=ctdiv}
N 1920 1370 1920 1400 {lab=ct}
N 1900 1340 1860 1340 {lab=vss}
N 2160 1310 2160 1280 {lab=vss}
N 2160 1370 2160 1400 {lab=ctdiv}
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
N 0 1070 0 1040 {lab=ra1}
N 0 1130 0 1160 {lab=oa}
N -20 1100 -60 1100 {lab=vss}
N 240 1070 240 1040 {lab=ra2}
N 240 1130 240 1160 {lab=ra1}
N 220 1100 180 1100 {lab=vss}
N 480 1070 480 1040 {lab=ra3}
N 480 1130 480 1160 {lab=ra2}
N 460 1100 420 1100 {lab=vss}
N 720 1070 720 1040 {lab=ra4}
N 720 1130 720 1160 {lab=ra3}
N 700 1100 660 1100 {lab=vss}
N 960 1070 960 1040 {lab=ra5}
N 960 1130 960 1160 {lab=ra4}
N 940 1100 900 1100 {lab=vss}
N 1200 1070 1200 1040 {lab=ra6}
N 1200 1130 1200 1160 {lab=ra5}
N 1180 1100 1140 1100 {lab=vss}
N 1440 1070 1440 1040 {lab=ra7}
N 1440 1130 1440 1160 {lab=ra6}
N 1420 1100 1380 1100 {lab=vss}
N 1680 1070 1680 1040 {lab=ra8}
N 1680 1130 1680 1160 {lab=ra7}
N 1660 1100 1620 1100 {lab=vss}
N 1920 1070 1920 1040 {lab=da}
N 1920 1130 1920 1160 {lab=ra8}
N 1900 1100 1860 1100 {lab=vss}
N 2160 1070 2160 1040 {lab=rb1}
N 2160 1130 2160 1160 {lab=vfb}
N 2140 1100 2100 1100 {lab=vss}
N 2400 1070 2400 1040 {lab=rb2}
N 2400 1130 2400 1160 {lab=rb1}
N 2380 1100 2340 1100 {lab=vss}
N 2640 1070 2640 1040 {lab=rb3}
N 2640 1130 2640 1160 {lab=rb2}
N 2620 1100 2580 1100 {lab=vss}
N 2880 1070 2880 1040 {lab=rb4}
N 2880 1130 2880 1160 {lab=rb3}
N 2860 1100 2820 1100 {lab=vss}
N 3120 1070 3120 1040 {lab=rb5}
N 3120 1130 3120 1160 {lab=rb4}
N 3100 1100 3060 1100 {lab=vss}
N 3360 1070 3360 1040 {lab=rb6}
N 3360 1130 3360 1160 {lab=rb5}
N 3340 1100 3300 1100 {lab=vss}
N 3600 1070 3600 1040 {lab=rb7}
N 3600 1130 3600 1160 {lab=rb6}
N 3580 1100 3540 1100 {lab=vss}
N 3840 1070 3840 1040 {lab=rb8}
N 3840 1130 3840 1160 {lab=rb7}
N 3820 1100 3780 1100 {lab=vss}
N 4080 1070 4080 1040 {lab=db}
N 4080 1130 4080 1160 {lab=rb8}
N 4060 1100 4020 1100 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1
W=5
L=1
nf=1
mult=1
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
W=5
L=1
nf=1
mult=1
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
W=5
L=2
nf=1
mult=1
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
W=5
L=2
nf=1
mult=8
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
W=5
L=0.5
nf=1
mult=1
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
W=0.42
L=2
nf=1
mult=1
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
W=5
L=1
nf=1
mult=1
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
C {sky130_fd_pr/res_high_po.sym} 1680 -300 0 0 {name=RR1
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -360 0 0 {name=l29 sel=true lab=rr1}
C {devices/lab_pin.sym} 1680 -240 0 0 {name=l30 sel=true lab=rsrc}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l31 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 -300 0 0 {name=RR2
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -360 0 0 {name=l32 sel=true lab=rr2}
C {devices/lab_pin.sym} 1920 -240 0 0 {name=l33 sel=true lab=rr1}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l34 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 -300 0 0 {name=RR3
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 -360 0 0 {name=l35 sel=true lab=rr3}
C {devices/lab_pin.sym} 2160 -240 0 0 {name=l36 sel=true lab=rr2}
C {devices/lab_pin.sym} 2100 -300 0 0 {name=l37 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -300 0 0 {name=RR4
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -360 0 0 {name=l38 sel=true lab=rr4}
C {devices/lab_pin.sym} 2400 -240 0 0 {name=l39 sel=true lab=rr3}
C {devices/lab_pin.sym} 2340 -300 0 0 {name=l40 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 -300 0 0 {name=RR5
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2640 -360 0 0 {name=l41 sel=true lab=rr5}
C {devices/lab_pin.sym} 2640 -240 0 0 {name=l42 sel=true lab=rr4}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l43 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -40 0 0 {name=RR6
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l44 sel=true lab=rr6}
C {devices/lab_pin.sym} 0 20 0 0 {name=l45 sel=true lab=rr5}
C {devices/lab_pin.sym} -60 -40 0 0 {name=l46 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 -40 0 0 {name=RR7
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l47 sel=true lab=rr7}
C {devices/lab_pin.sym} 240 20 0 0 {name=l48 sel=true lab=rr6}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l49 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -40 0 0 {name=RR8
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l50 sel=true lab=rr8}
C {devices/lab_pin.sym} 480 20 0 0 {name=l51 sel=true lab=rr7}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l52 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -40 0 0 {name=RR9
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l53 sel=true lab=rr9}
C {devices/lab_pin.sym} 720 20 0 0 {name=l54 sel=true lab=rr8}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l55 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 -40 0 0 {name=RR10
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l56 sel=true lab=rr10}
C {devices/lab_pin.sym} 960 20 0 0 {name=l57 sel=true lab=rr9}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l58 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -40 0 0 {name=RR11
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l59 sel=true lab=rr11}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l60 sel=true lab=rr10}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l61 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 -40 0 0 {name=RR12
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -100 0 0 {name=l62 sel=true lab=rr12}
C {devices/lab_pin.sym} 1440 20 0 0 {name=l63 sel=true lab=rr11}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l64 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 -40 0 0 {name=RR13
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l65 sel=true lab=rr13}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l66 sel=true lab=rr12}
C {devices/lab_pin.sym} 1620 -40 0 0 {name=l67 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 -40 0 0 {name=RR14
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l68 sel=true lab=rr14}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l69 sel=true lab=rr13}
C {devices/lab_pin.sym} 1860 -40 0 0 {name=l70 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 -40 0 0 {name=RR15
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 -100 0 0 {name=l71 sel=true lab=rr15}
C {devices/lab_pin.sym} 2160 20 0 0 {name=l72 sel=true lab=rr14}
C {devices/lab_pin.sym} 2100 -40 0 0 {name=l73 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 -40 0 0 {name=RR16
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -100 0 0 {name=l74 sel=true lab=rr16}
C {devices/lab_pin.sym} 2400 20 0 0 {name=l75 sel=true lab=rr15}
C {devices/lab_pin.sym} 2340 -40 0 0 {name=l76 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 -40 0 0 {name=RR17
W=1.41
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2640 -100 0 0 {name=l77 sel=true lab=vss}
C {devices/lab_pin.sym} 2640 20 0 0 {name=l78 sel=true lab=rr16}
C {devices/lab_pin.sym} 2580 -40 0 0 {name=l79 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN3
W=5
L=2
nf=1
mult=2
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
W=5
L=1
nf=1
mult=16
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
W=5
L=2
nf=1
mult=16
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
W=5
L=1
nf=1
mult=1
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
W=5
L=1
nf=1
mult=1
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
W=5
L=0.5
nf=1
mult=1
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
C {sky130_fd_pr/res_high_po.sym} 1440 420 0 0 {name=RV1
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l104 sel=true lab=rv1}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l105 sel=true lab=vbis}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l106 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 420 0 0 {name=RV2
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l107 sel=true lab=rv2}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l108 sel=true lab=rv1}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l109 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 420 0 0 {name=RV3
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 360 0 0 {name=l110 sel=true lab=rv3}
C {devices/lab_pin.sym} 1920 480 0 0 {name=l111 sel=true lab=rv2}
C {devices/lab_pin.sym} 1860 420 0 0 {name=l112 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 420 0 0 {name=RV4
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 360 0 0 {name=l113 sel=true lab=vss}
C {devices/lab_pin.sym} 2160 480 0 0 {name=l114 sel=true lab=rv3}
C {devices/lab_pin.sym} 2100 420 0 0 {name=l115 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=MP4
W=5
L=2
nf=1
mult=8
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
W=5
L=1
nf=1
mult=4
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
W=5
L=1
nf=1
mult=4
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
W=5
L=1
nf=1
mult=3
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
W=5
L=1
nf=1
mult=5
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
W=5
L=1
nf=1
mult=3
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
W=5
L=2
nf=1
mult=2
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
W=5
L=2
nf=1
mult=2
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
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RA1
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1040 0 0 {name=l189 sel=true lab=ra1}
C {devices/lab_pin.sym} 0 1160 0 0 {name=l190 sel=true lab=oa}
C {devices/lab_pin.sym} -60 1100 0 0 {name=l191 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 1100 0 0 {name=RA2
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l192 sel=true lab=ra2}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l193 sel=true lab=ra1}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l194 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 1100 0 0 {name=RA3
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l195 sel=true lab=ra3}
C {devices/lab_pin.sym} 480 1160 0 0 {name=l196 sel=true lab=ra2}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l197 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 1100 0 0 {name=RA4
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1040 0 0 {name=l198 sel=true lab=ra4}
C {devices/lab_pin.sym} 720 1160 0 0 {name=l199 sel=true lab=ra3}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l200 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 1100 0 0 {name=RA5
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l201 sel=true lab=ra5}
C {devices/lab_pin.sym} 960 1160 0 0 {name=l202 sel=true lab=ra4}
C {devices/lab_pin.sym} 900 1100 0 0 {name=l203 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=RA6
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 1040 0 0 {name=l204 sel=true lab=ra6}
C {devices/lab_pin.sym} 1200 1160 0 0 {name=l205 sel=true lab=ra5}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l206 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1100 0 0 {name=RA7
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1040 0 0 {name=l207 sel=true lab=ra7}
C {devices/lab_pin.sym} 1440 1160 0 0 {name=l208 sel=true lab=ra6}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l209 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1100 0 0 {name=RA8
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l210 sel=true lab=ra8}
C {devices/lab_pin.sym} 1680 1160 0 0 {name=l211 sel=true lab=ra7}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l212 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 1100 0 0 {name=RA9
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 1040 0 0 {name=l213 sel=true lab=da}
C {devices/lab_pin.sym} 1920 1160 0 0 {name=l214 sel=true lab=ra8}
C {devices/lab_pin.sym} 1860 1100 0 0 {name=l215 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 1100 0 0 {name=RB1
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 1040 0 0 {name=l216 sel=true lab=rb1}
C {devices/lab_pin.sym} 2160 1160 0 0 {name=l217 sel=true lab=vfb}
C {devices/lab_pin.sym} 2100 1100 0 0 {name=l218 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 1100 0 0 {name=RB2
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 1040 0 0 {name=l219 sel=true lab=rb2}
C {devices/lab_pin.sym} 2400 1160 0 0 {name=l220 sel=true lab=rb1}
C {devices/lab_pin.sym} 2340 1100 0 0 {name=l221 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 1100 0 0 {name=RB3
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2640 1040 0 0 {name=l222 sel=true lab=rb3}
C {devices/lab_pin.sym} 2640 1160 0 0 {name=l223 sel=true lab=rb2}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l224 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2880 1100 0 0 {name=RB4
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2880 1040 0 0 {name=l225 sel=true lab=rb4}
C {devices/lab_pin.sym} 2880 1160 0 0 {name=l226 sel=true lab=rb3}
C {devices/lab_pin.sym} 2820 1100 0 0 {name=l227 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3120 1100 0 0 {name=RB5
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3120 1040 0 0 {name=l228 sel=true lab=rb5}
C {devices/lab_pin.sym} 3120 1160 0 0 {name=l229 sel=true lab=rb4}
C {devices/lab_pin.sym} 3060 1100 0 0 {name=l230 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3360 1100 0 0 {name=RB6
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3360 1040 0 0 {name=l231 sel=true lab=rb6}
C {devices/lab_pin.sym} 3360 1160 0 0 {name=l232 sel=true lab=rb5}
C {devices/lab_pin.sym} 3300 1100 0 0 {name=l233 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 1100 0 0 {name=RB7
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 1040 0 0 {name=l234 sel=true lab=rb7}
C {devices/lab_pin.sym} 3600 1160 0 0 {name=l235 sel=true lab=rb6}
C {devices/lab_pin.sym} 3540 1100 0 0 {name=l236 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3840 1100 0 0 {name=RB8
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3840 1040 0 0 {name=l237 sel=true lab=rb8}
C {devices/lab_pin.sym} 3840 1160 0 0 {name=l238 sel=true lab=rb7}
C {devices/lab_pin.sym} 3780 1100 0 0 {name=l239 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4080 1100 0 0 {name=RB9
W=0.69
L=42.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4080 1040 0 0 {name=l240 sel=true lab=db}
C {devices/lab_pin.sym} 4080 1160 0 0 {name=l241 sel=true lab=rb8}
C {devices/lab_pin.sym} 4020 1100 0 0 {name=l242 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1340 0 0 {name=RC1
W=0.35
L=25
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l140 sel=true lab=c1}
C {devices/lab_pin.sym} 0 1400 0 0 {name=l141 sel=true lab=vdd}
C {devices/lab_pin.sym} -60 1340 0 0 {name=l142 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 240 1340 0 0 {name=RC2
W=0.35
L=25
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l143 sel=true lab=vcm_ref}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l144 sel=true lab=c1}
C {devices/lab_pin.sym} 180 1340 0 0 {name=l145 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 480 1340 0 0 {name=RC3
W=0.35
L=25
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l146 sel=true lab=c3}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l147 sel=true lab=vcm_ref}
C {devices/lab_pin.sym} 420 1340 0 0 {name=l148 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 720 1340 0 0 {name=RC4
W=0.35
L=25
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l149 sel=true lab=vss}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l150 sel=true lab=c3}
C {devices/lab_pin.sym} 660 1340 0 0 {name=l151 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 960 1340 0 0 {name=RQ1
W=0.35
L=135
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 1280 0 0 {name=l152 sel=true lab=q1}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l153 sel=true lab=vdd}
C {devices/lab_pin.sym} 900 1340 0 0 {name=l154 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1340 0 0 {name=RQ2
W=0.35
L=135
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 1280 0 0 {name=l155 sel=true lab=q2}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l156 sel=true lab=q1}
C {devices/lab_pin.sym} 1140 1340 0 0 {name=l157 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 1340 0 0 {name=RQ3
W=0.35
L=135
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1280 0 0 {name=l158 sel=true lab=vq}
C {devices/lab_pin.sym} 1440 1400 0 0 {name=l159 sel=true lab=q2}
C {devices/lab_pin.sym} 1380 1340 0 0 {name=l160 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 1340 0 0 {name=RQ4
W=0.35
L=135
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 1280 0 0 {name=l161 sel=true lab=vss}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l162 sel=true lab=vq}
C {devices/lab_pin.sym} 1620 1340 0 0 {name=l163 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1920 1340 0 0 {name=RD1
W=0.35
L=135
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 1280 0 0 {name=l164 sel=true lab=ctdiv}
C {devices/lab_pin.sym} 1920 1400 0 0 {name=l165 sel=true lab=ct}
C {devices/lab_pin.sym} 1860 1340 0 0 {name=l166 sel=true lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 2160 1340 0 0 {name=RD2
W=0.35
L=135
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 1280 0 0 {name=l167 sel=true lab=vss}
C {devices/lab_pin.sym} 2160 1400 0 0 {name=l168 sel=true lab=ctdiv}
C {devices/lab_pin.sym} 2100 1340 0 0 {name=l169 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1340 0 0 {name=CD1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1280 0 0 {name=l170 sel=true lab=ct}
C {devices/lab_pin.sym} 2400 1400 0 0 {name=l171 sel=true lab=ctdiv}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 1340 0 0 {name=CD2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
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
T {pga_bias, written by pinsize views from sizing.toml (sizing fingerprint 3076e4f72d45dc45); do not edit} -500 1480 0 0 0.4 0.4 {}
