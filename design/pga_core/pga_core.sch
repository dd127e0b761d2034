v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1100 -510 -1100 -530 {lab=gp}
N -1100 -450 -1100 -430 {lab=inp}
N -980 -450 -980 -430 {lab=vbi,bp[1:7]}
N -980 -510 -980 -530 {lab=bp[1:7],gp}
N -1000 -480 -1020 -480 {lab=vss}
N -860 -510 -860 -530 {lab=gn}
N -860 -450 -860 -430 {lab=inn}
N -740 -450 -740 -430 {lab=vbi,bn[1:7]}
N -740 -510 -740 -530 {lab=bn[1:7],gn}
N -760 -480 -780 -480 {lab=vss}
N -520 -520 -540 -520 {lab=gp}
N -520 -480 -540 -480 {lab=gn}
N -520 -440 -540 -440 {lab=vbp}
N -520 -400 -540 -400 {lab=rsi}
N -280 -480 -260 -480 {lab=outp}
N -280 -440 -260 -440 {lab=outn}
N -400 -580 -400 -600 {lab=vdd}
N -400 -340 -400 -320 {lab=vss}
N 20 -550 20 -570 {lab=vdd}
N 20 -490 20 -470 {lab=outp}
N -20 -520 -40 -520 {lab=vbp}
N 20 -520 40 -520 {lab=vdd}
N 20 -410 20 -430 {lab=outp}
N 20 -350 20 -330 {lab=vss}
N -20 -380 -40 -380 {lab=vfb}
N 20 -380 40 -380 {lab=vss}
N 300 -550 300 -570 {lab=vdd}
N 300 -490 300 -470 {lab=outn}
N 260 -520 240 -520 {lab=vbp}
N 300 -520 320 -520 {lab=vdd}
N 300 -410 300 -430 {lab=outn}
N 300 -350 300 -330 {lab=vss}
N 260 -380 240 -380 {lab=vfb}
N 300 -380 320 -380 {lab=vss}
N -1100 -10 -1100 10 {lab=outp,fp[1:14]}
N -1100 -70 -1100 -90 {lab=fp[1:14],ct}
N -1120 -40 -1140 -40 {lab=vss}
N -980 -10 -980 10 {lab=ct,fn[1:14]}
N -980 -70 -980 -90 {lab=fn[1:14],outn}
N -1000 -40 -1020 -40 {lab=vss}
N -780 -10 -780 10 {lab=outp,s0p[1:33]}
N -780 -70 -780 -90 {lab=s0p[1:33],ap0}
N -800 -40 -820 -40 {lab=vss}
N -680 -70 -680 -90 {lab=an0}
N -680 -10 -680 10 {lab=ap0}
N -720 -40 -740 -40 {lab=gb0}
N -680 -40 -660 -40 {lab=ct}
N -540 -10 -540 10 {lab=an0,s0n[1:33]}
N -540 -70 -540 -90 {lab=s0n[1:33],outn}
N -560 -40 -580 -40 {lab=vss}
N -420 -10 -420 10 {lab=outp,s1p[1:25]}
N -420 -70 -420 -90 {lab=s1p[1:25],ap1}
N -440 -40 -460 -40 {lab=vss}
N -320 -70 -320 -90 {lab=an1}
N -320 -10 -320 10 {lab=ap1}
N -360 -40 -380 -40 {lab=gb1}
N -320 -40 -300 -40 {lab=ct}
N -180 -10 -180 10 {lab=an1,s1n[1:25]}
N -180 -70 -180 -90 {lab=s1n[1:25],outn}
N -200 -40 -220 -40 {lab=vss}
N -60 -10 -60 10 {lab=outp,s2p[1:19]}
N -60 -70 -60 -90 {lab=s2p[1:19],ap2}
N -80 -40 -100 -40 {lab=vss}
N 40 -70 40 -90 {lab=an2}
N 40 -10 40 10 {lab=ap2}
N 0 -40 -20 -40 {lab=gb2}
N 40 -40 60 -40 {lab=ct}
N 180 -10 180 10 {lab=an2,s2n[1:19]}
N 180 -70 180 -90 {lab=s2n[1:19],outn}
N 160 -40 140 -40 {lab=vss}
N 300 -10 300 10 {lab=outp,s3p[1:14]}
N 300 -70 300 -90 {lab=s3p[1:14],ap3}
N 280 -40 260 -40 {lab=vss}
N 400 -70 400 -90 {lab=an3}
N 400 -10 400 10 {lab=ap3}
N 360 -40 340 -40 {lab=gb3}
N 400 -40 420 -40 {lab=ct}
N 540 -10 540 10 {lab=an3,s3n[1:14]}
N 540 -70 540 -90 {lab=s3n[1:14],outn}
N 520 -40 500 -40 {lab=vss}
N -1060 250 -1060 230 {lab=vdd}
N -1060 280 -1040 280 {lab=vdd}
N -1060 430 -1060 450 {lab=vss}
N -1060 400 -1040 400 {lab=vss}
N -1060 310 -1060 370 {lab=gb0}
N -1060 340 -1000 340 {lab=gb0}
N -1100 280 -1120 280 {lab=b0}
N -1120 280 -1120 400 {lab=b0}
N -1120 400 -1100 400 {lab=b0}
N -1120 340 -1140 340 {lab=b0}
N -820 250 -820 230 {lab=vdd}
N -820 280 -800 280 {lab=vdd}
N -820 430 -820 450 {lab=vss}
N -820 400 -800 400 {lab=vss}
N -820 310 -820 370 {lab=gb1}
N -820 340 -760 340 {lab=gb1}
N -860 280 -880 280 {lab=b1}
N -880 280 -880 400 {lab=b1}
N -880 400 -860 400 {lab=b1}
N -880 340 -900 340 {lab=b1}
N -580 250 -580 230 {lab=vdd}
N -580 280 -560 280 {lab=vdd}
N -580 430 -580 450 {lab=vss}
N -580 400 -560 400 {lab=vss}
N -580 310 -580 370 {lab=gb2}
N -580 340 -520 340 {lab=gb2}
N -620 280 -640 280 {lab=b2}
N -640 280 -640 400 {lab=b2}
N -640 400 -620 400 {lab=b2}
N -640 340 -660 340 {lab=b2}
N -340 250 -340 230 {lab=vdd}
N -340 280 -320 280 {lab=vdd}
N -340 430 -340 450 {lab=vss}
N -340 400 -320 400 {lab=vss}
N -340 310 -340 370 {lab=gb3}
N -340 340 -280 340 {lab=gb3}
N -380 280 -400 280 {lab=b3}
N -400 280 -400 400 {lab=b3}
N -400 400 -380 400 {lab=b3}
N -400 340 -420 340 {lab=b3}
N -100 250 -100 230 {lab=vdd}
N -100 280 -80 280 {lab=vdd}
N -100 430 -100 450 {lab=vss}
N -100 400 -80 400 {lab=vss}
N -100 310 -100 370 {lab=rsb}
N -100 340 -40 340 {lab=rsb}
N -140 280 -160 280 {lab=rs}
N -160 280 -160 400 {lab=rs}
N -160 400 -140 400 {lab=rs}
N -160 340 -180 340 {lab=rs}
N 140 250 140 230 {lab=vdd}
N 140 280 160 280 {lab=vdd}
N 140 430 140 450 {lab=vss}
N 140 400 160 400 {lab=vss}
N 140 310 140 370 {lab=rsi}
N 140 340 200 340 {lab=rsi}
N 100 280 80 280 {lab=rsb}
N 80 280 80 400 {lab=rsb}
N 80 400 100 400 {lab=rsb}
N 80 340 60 340 {lab=rsb}
T {pga_core, PGA signal path around pga_gm} -1400 -760 0 0 0.6 0.6 {}
T {W, L and nf are filled in by pinsize views from design/pga/sizing.toml. Unit counts are drawn as vector instances.} -1400 -710 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1360 -560 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} -1360 -520 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/opin.sym} -1360 -480 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {devices/opin.sym} -1360 -440 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {devices/ipin.sym} -1360 -400 0 0 {name=p5 lab=b3 sim_pinnumber=5}
C {devices/ipin.sym} -1360 -360 0 0 {name=p6 lab=b2 sim_pinnumber=6}
C {devices/ipin.sym} -1360 -320 0 0 {name=p7 lab=b1 sim_pinnumber=7}
C {devices/ipin.sym} -1360 -280 0 0 {name=p8 lab=b0 sim_pinnumber=8}
C {devices/ipin.sym} -1360 -240 0 0 {name=p9 lab=rs sim_pinnumber=9}
C {devices/ipin.sym} -1360 -200 0 0 {name=p10 lab=vbp sim_pinnumber=10}
C {devices/ipin.sym} -1360 -160 0 0 {name=p11 lab=vbi sim_pinnumber=11}
C {devices/ipin.sym} -1360 -120 0 0 {name=p12 lab=vfb sim_pinnumber=12}
C {devices/opin.sym} -1360 -80 0 0 {name=p13 lab=ct sim_pinnumber=13}
C {devices/iopin.sym} -1360 -40 0 0 {name=p14 lab=vdd sim_pinnumber=14}
C {devices/iopin.sym} -1360 0 0 0 {name=p15 lab=vss sim_pinnumber=15}
T {coupling and gate bias} -1160 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -480 0 0 {name=C1P[1:4]
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -1100 -530 1 0 {name=l1 lab=gp}
C {devices/lab_pin.sym} -1100 -430 1 1 {name=l2 lab=inp}
C {sky130_fd_pr/res_xhigh_po.sym} -980 -480 0 0 {name=RBP[1:8]
W=0.35
L=13.6
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -980 -430 1 1 {name=l3 lab=vbi,bp[1:7]}
C {devices/lab_pin.sym} -980 -530 1 0 {name=l4 lab=bp[1:7],gp}
C {devices/lab_pin.sym} -1020 -480 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -860 -480 0 0 {name=C1N[1:4]
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} -860 -530 1 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} -860 -430 1 1 {name=l7 lab=inn}
C {sky130_fd_pr/res_xhigh_po.sym} -740 -480 0 0 {name=RBN[1:8]
W=0.35
L=13.6
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -740 -430 1 1 {name=l8 lab=vbi,bn[1:7]}
C {devices/lab_pin.sym} -740 -530 1 0 {name=l9 lab=bn[1:7],gn}
C {devices/lab_pin.sym} -780 -480 0 0 {name=l10 lab=vss}
T {transconductor} -520 -640 0 0 0.4 0.4 {}
C {pga_gm.sym} -400 -460 0 0 {name=XGM}
C {devices/lab_pin.sym} -540 -520 0 0 {name=l11 lab=gp}
C {devices/lab_pin.sym} -540 -480 0 0 {name=l12 lab=gn}
C {devices/lab_pin.sym} -540 -440 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} -540 -400 0 0 {name=l14 lab=rsi}
C {devices/lab_pin.sym} -260 -480 0 1 {name=l15 lab=outp}
C {devices/lab_pin.sym} -260 -440 0 1 {name=l16 lab=outn}
C {devices/lab_pin.sym} -400 -600 1 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -400 -320 1 1 {name=l18 lab=vss}
T {output sources and CMFB trim sinks} -40 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -520 0 0 {name=M12P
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -570 1 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 -470 1 1 {name=l20 lab=outp}
C {devices/lab_pin.sym} -40 -520 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 40 -520 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=M14P
W=5
L=1
nf=1
mult=6
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 1 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 20 -330 1 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} -40 -380 0 0 {name=l25 lab=vfb}
C {devices/lab_pin.sym} 40 -380 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -520 0 0 {name=M12N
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -570 1 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 300 -470 1 1 {name=l28 lab=outn}
C {devices/lab_pin.sym} 240 -520 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 280 -380 0 0 {name=M14N
W=5
L=1
nf=1
mult=6
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -430 1 0 {name=l31 lab=outn}
C {devices/lab_pin.sym} 300 -330 1 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 240 -380 0 0 {name=l33 lab=vfb}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l34 lab=vss}
T {load array, res_high_po units; each switch sits at the output common mode with its n-well on ct} -1160 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -1100 -40 0 0 {name=RFP[1:15]
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1100 10 1 1 {name=l35 lab=outp,fp[1:14]}
C {devices/lab_pin.sym} -1100 -90 1 0 {name=l36 lab=fp[1:14],ct}
C {devices/lab_pin.sym} -1140 -40 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -980 -40 0 0 {name=RFN[1:15]
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -980 10 1 1 {name=l38 lab=ct,fn[1:14]}
C {devices/lab_pin.sym} -980 -90 1 0 {name=l39 lab=fn[1:14],outn}
C {devices/lab_pin.sym} -1020 -40 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -780 -40 0 0 {name=RS0P[1:34]
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -780 10 1 1 {name=l41 lab=outp,s0p[1:33]}
C {devices/lab_pin.sym} -780 -90 1 0 {name=l42 lab=s0p[1:33],ap0}
C {devices/lab_pin.sym} -820 -40 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -40 0 0 {name=SW0
W=5
L=0.35
nf=1
mult=10
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -90 1 0 {name=l44 lab=an0}
C {devices/lab_pin.sym} -680 10 1 1 {name=l45 lab=ap0}
C {devices/lab_pin.sym} -740 -40 0 0 {name=l46 lab=gb0}
C {devices/lab_pin.sym} -660 -40 0 1 {name=l47 lab=ct}
C {sky130_fd_pr/res_high_po.sym} -540 -40 0 0 {name=RS0N[1:34]
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -540 10 1 1 {name=l48 lab=an0,s0n[1:33]}
C {devices/lab_pin.sym} -540 -90 1 0 {name=l49 lab=s0n[1:33],outn}
C {devices/lab_pin.sym} -580 -40 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -420 -40 0 0 {name=RS1P[1:26]
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -420 10 1 1 {name=l51 lab=outp,s1p[1:25]}
C {devices/lab_pin.sym} -420 -90 1 0 {name=l52 lab=s1p[1:25],ap1}
C {devices/lab_pin.sym} -460 -40 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 -40 0 0 {name=SW1
W=5
L=0.35
nf=1
mult=12
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -90 1 0 {name=l54 lab=an1}
C {devices/lab_pin.sym} -320 10 1 1 {name=l55 lab=ap1}
C {devices/lab_pin.sym} -380 -40 0 0 {name=l56 lab=gb1}
C {devices/lab_pin.sym} -300 -40 0 1 {name=l57 lab=ct}
C {sky130_fd_pr/res_high_po.sym} -180 -40 0 0 {name=RS1N[1:26]
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -180 10 1 1 {name=l58 lab=an1,s1n[1:25]}
C {devices/lab_pin.sym} -180 -90 1 0 {name=l59 lab=s1n[1:25],outn}
C {devices/lab_pin.sym} -220 -40 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -60 -40 0 0 {name=RS2P[1:20]
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -60 10 1 1 {name=l61 lab=outp,s2p[1:19]}
C {devices/lab_pin.sym} -60 -90 1 0 {name=l62 lab=s2p[1:19],ap2}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -40 0 0 {name=SW2
W=5
L=0.35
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
C {devices/lab_pin.sym} 40 -90 1 0 {name=l64 lab=an2}
C {devices/lab_pin.sym} 40 10 1 1 {name=l65 lab=ap2}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l66 lab=gb2}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l67 lab=ct}
C {sky130_fd_pr/res_high_po.sym} 180 -40 0 0 {name=RS2N[1:20]
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 10 1 1 {name=l68 lab=an2,s2n[1:19]}
C {devices/lab_pin.sym} 180 -90 1 0 {name=l69 lab=s2n[1:19],outn}
C {devices/lab_pin.sym} 140 -40 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -40 0 0 {name=RS3P[1:15]
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 10 1 1 {name=l71 lab=outp,s3p[1:14]}
C {devices/lab_pin.sym} 300 -90 1 0 {name=l72 lab=s3p[1:14],ap3}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -40 0 0 {name=SW3
W=5
L=0.35
nf=1
mult=21
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -90 1 0 {name=l74 lab=an3}
C {devices/lab_pin.sym} 400 10 1 1 {name=l75 lab=ap3}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l76 lab=gb3}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l77 lab=ct}
C {sky130_fd_pr/res_high_po.sym} 540 -40 0 0 {name=RS3N[1:15]
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 10 1 1 {name=l78 lab=an3,s3n[1:14]}
C {devices/lab_pin.sym} 540 -90 1 0 {name=l79 lab=s3n[1:14],outn}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l80 lab=vss}
T {decoding: bi high turns pair i on; rs is buffered to rsi} -1160 160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1080 280 0 0 {name=MPB0
W=2
L=0.15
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
C {devices/lab_pin.sym} -1060 230 1 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -1040 280 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1080 400 0 0 {name=MNB0
W=1
L=0.15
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
C {devices/lab_pin.sym} -1060 450 1 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} -1040 400 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} -1000 340 0 1 {name=l85 lab=gb0}
C {devices/lab_pin.sym} -1140 340 0 0 {name=l86 lab=b0}
C {sky130_fd_pr/pfet_01v8.sym} -840 280 0 0 {name=MPB1
W=2
L=0.15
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
C {devices/lab_pin.sym} -820 230 1 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -800 280 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -840 400 0 0 {name=MNB1
W=1
L=0.15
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
C {devices/lab_pin.sym} -820 450 1 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} -800 400 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} -760 340 0 1 {name=l91 lab=gb1}
C {devices/lab_pin.sym} -900 340 0 0 {name=l92 lab=b1}
C {sky130_fd_pr/pfet_01v8.sym} -600 280 0 0 {name=MPB2
W=2
L=0.15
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
C {devices/lab_pin.sym} -580 230 1 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} -560 280 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 400 0 0 {name=MNB2
W=1
L=0.15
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
C {devices/lab_pin.sym} -580 450 1 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} -560 400 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} -520 340 0 1 {name=l97 lab=gb2}
C {devices/lab_pin.sym} -660 340 0 0 {name=l98 lab=b2}
C {sky130_fd_pr/pfet_01v8.sym} -360 280 0 0 {name=MPB3
W=2
L=0.15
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
C {devices/lab_pin.sym} -340 230 1 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} -320 280 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -360 400 0 0 {name=MNB3
W=1
L=0.15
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
C {devices/lab_pin.sym} -340 450 1 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} -320 400 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} -280 340 0 1 {name=l103 lab=gb3}
C {devices/lab_pin.sym} -420 340 0 0 {name=l104 lab=b3}
C {sky130_fd_pr/pfet_01v8.sym} -120 280 0 0 {name=MPR1
W=2
L=0.15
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
C {devices/lab_pin.sym} -100 230 1 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -80 280 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 400 0 0 {name=MNR1
W=1
L=0.15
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
C {devices/lab_pin.sym} -100 450 1 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} -80 400 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} -40 340 0 1 {name=l109 lab=rsb}
C {devices/lab_pin.sym} -180 340 0 0 {name=l110 lab=rs}
C {sky130_fd_pr/pfet_01v8.sym} 120 280 0 0 {name=MPR2
W=2
L=0.15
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
C {devices/lab_pin.sym} 140 230 1 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 160 280 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 400 0 0 {name=MNR2
W=1
L=0.15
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
C {devices/lab_pin.sym} 140 450 1 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 160 400 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 200 340 0 1 {name=l115 lab=rsi}
C {devices/lab_pin.sym} 60 340 0 0 {name=l116 lab=rsb}
T {pga_core, written by pinsize views from sizing.toml (sizing fingerprint 688f9a10bbddd952); do not edit} -1360 530 0 0 0.4 0.4 {}
