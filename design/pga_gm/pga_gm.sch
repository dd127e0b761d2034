v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_gm, transconductor of both PGA halves} -1120 -420 0 0 0.6 0.6 {}
T {W, L and nf are filled in by pinsize views from design/pga/sizing.toml.} -1120 -370 0 0 0.3 0.3 {}
N -760 -190 -760 -220 {lab=vdd}
N -760 -100 -640 -100 {lab=vss}
N -760 90 -760 120 {lab=vss}
N -1080 90 -1080 120 {lab=vss}
N -760 -220 -760 -260 {lab=vdd}
N -760 -260 0 -260 {lab=vdd}
N -760 120 -760 440 {lab=vss}
N -1080 120 -1080 440 {lab=vss}
N -1080 440 -760 440 {lab=vss}
N -760 440 0 440 {lab=vss}
N -720 -190 0 -190 {lab=vbp}
N -760 -160 -760 -150 {lab=xp}
N -760 -150 -760 -130 {lab=xp}
N -760 -150 -940 -150 {lab=xp}
N -940 -150 -940 90 {lab=xp}
N -940 90 -800 90 {lab=xp}
N -940 90 -1040 90 {lab=xp}
N -760 -70 -760 0 {lab=sp}
N -760 0 -680 0 {lab=sp}
N -760 0 -760 60 {lab=sp}
N -800 -100 -840 -100 {lab=gp}
N -1080 60 -1080 20 {lab=outp}
N -1080 20 -1120 20 {lab=outp}
N 760 -190 760 -220 {lab=vdd}
N 760 -100 640 -100 {lab=vss}
N 760 90 760 120 {lab=vss}
N 1080 90 1080 120 {lab=vss}
N 760 -220 760 -260 {lab=vdd}
N 760 -260 0 -260 {lab=vdd}
N 760 120 760 440 {lab=vss}
N 1080 120 1080 440 {lab=vss}
N 1080 440 760 440 {lab=vss}
N 760 440 0 440 {lab=vss}
N 720 -190 0 -190 {lab=vbp}
N 760 -160 760 -150 {lab=xn}
N 760 -150 760 -130 {lab=xn}
N 760 -150 940 -150 {lab=xn}
N 940 -150 940 90 {lab=xn}
N 940 90 800 90 {lab=xn}
N 940 90 1040 90 {lab=xn}
N 760 -70 760 0 {lab=sn}
N 760 0 680 0 {lab=sn}
N 760 0 760 60 {lab=sn}
N 800 -100 840 -100 {lab=gn}
N 1080 60 1080 20 {lab=outn}
N 1080 20 1120 20 {lab=outn}
N -650 -20 -650 -40 {lab=vss}
N -650 -40 -550 -40 {lab=vss}
N -620 0 -580 0 {lab=rp1}
N -550 -20 -550 -40 {lab=vss}
N -550 -40 -450 -40 {lab=vss}
N -520 0 -500 0 {lab=ta}
N -500 0 -480 0 {lab=ta}
N -450 -20 -450 -40 {lab=vss}
N -450 -40 -350 -40 {lab=vss}
N -420 0 -380 0 {lab=ri1}
N -350 -20 -350 -40 {lab=vss}
N -350 -40 -250 -40 {lab=vss}
N -320 0 -280 0 {lab=ri2}
N -250 -20 -250 -40 {lab=vss}
N -250 -40 -150 -40 {lab=vss}
N -220 0 -180 0 {lab=ri3}
N -150 -20 -150 -40 {lab=vss}
N -150 -40 -50 -40 {lab=vss}
N -120 0 -80 0 {lab=ri4}
N -50 -20 -50 -40 {lab=vss}
N -50 -40 50 -40 {lab=vss}
N -20 0 20 0 {lab=ri5}
N 50 -20 50 -40 {lab=vss}
N 50 -40 150 -40 {lab=vss}
N 80 0 120 0 {lab=ri6}
N 150 -20 150 -40 {lab=vss}
N 150 -40 250 -40 {lab=vss}
N 180 0 220 0 {lab=ri7}
N 250 -20 250 -40 {lab=vss}
N 250 -40 350 -40 {lab=vss}
N 280 0 320 0 {lab=ri8}
N 350 -20 350 -40 {lab=vss}
N 350 -40 450 -40 {lab=vss}
N 380 0 420 0 {lab=ri9}
N 450 -20 450 -40 {lab=vss}
N 450 -40 550 -40 {lab=vss}
N 480 0 500 0 {lab=tb}
N 500 0 520 0 {lab=tb}
N 550 -20 550 -40 {lab=vss}
N 550 -40 650 -40 {lab=vss}
N 580 0 620 0 {lab=rn1}
N 650 -20 650 -40 {lab=vss}
N -500 0 -500 300 {lab=ta}
N -500 300 -30 300 {lab=ta}
N 500 0 500 300 {lab=tb}
N 500 300 30 300 {lab=tb}
N 0 300 0 190 {lab=vss}
N 0 340 0 370 {lab=rs}
N 0 -190 0 -150 {lab=vbp}
N 0 -260 0 -290 {lab=vdd}
N 0 440 0 470 {lab=vss}
C {devices/ipin.sym} -840 -100 0 0 {name=p1 lab=gp sim_pinnumber=1}
C {devices/ipin.sym} 840 -100 0 1 {name=p2 lab=gn sim_pinnumber=2}
C {devices/opin.sym} -1120 20 0 1 {name=p3 lab=outp sim_pinnumber=3}
C {devices/opin.sym} 1120 20 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {devices/ipin.sym} 0 -150 3 0 {name=p5 lab=vbp sim_pinnumber=5}
C {devices/ipin.sym} 0 370 3 0 {name=p6 lab=rs sim_pinnumber=6}
C {devices/iopin.sym} 0 -290 3 0 {name=p7 lab=vdd sim_pinnumber=7}
C {devices/iopin.sym} 0 470 1 0 {name=p8 lab=vss sim_pinnumber=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -780 -100 0 0 {name=M1P
W=5
L=0.5
nf=1
mult=6
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 -190 0 1 {name=M2P
W=5
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} -780 90 0 0 {name=M6P
W=5
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} -1060 90 0 1 {name=M8P
W=5
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -640 -100 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -940 -150 0 0 {name=l2 lab=xp}
C {devices/lab_pin.sym} -680 0 0 0 {name=l3 lab=sp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -100 0 1 {name=M1N
W=5
L=0.5
nf=1
mult=6
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -190 0 0 {name=M2N
W=5
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 780 90 0 1 {name=M6N
W=5
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 90 0 0 {name=M8N
W=5
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 940 -150 0 1 {name=l5 lab=xn}
C {devices/lab_pin.sym} 680 0 0 1 {name=l6 lab=sn}
C {sky130_fd_pr/res_high_po.sym} -650 0 1 0 {name=R1
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -620 0 0 1 {name=l7 lab=rp1}
C {sky130_fd_pr/res_high_po.sym} -550 0 1 0 {name=R2
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -450 0 1 0 {name=R3
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -420 0 0 1 {name=l8 lab=ri1}
C {sky130_fd_pr/res_high_po.sym} -350 0 1 0 {name=R4
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -320 0 0 1 {name=l9 lab=ri2}
C {sky130_fd_pr/res_high_po.sym} -250 0 1 0 {name=R5
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -220 0 0 1 {name=l10 lab=ri3}
C {sky130_fd_pr/res_high_po.sym} -150 0 1 0 {name=R6
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -120 0 0 1 {name=l11 lab=ri4}
C {sky130_fd_pr/res_high_po.sym} -50 0 1 0 {name=R7
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l12 lab=ri5}
C {sky130_fd_pr/res_high_po.sym} 50 0 1 0 {name=R8
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 0 0 1 {name=l13 lab=ri6}
C {sky130_fd_pr/res_high_po.sym} 150 0 1 0 {name=R9
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l14 lab=ri7}
C {sky130_fd_pr/res_high_po.sym} 250 0 1 0 {name=R10
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 0 0 1 {name=l15 lab=ri8}
C {sky130_fd_pr/res_high_po.sym} 350 0 1 0 {name=R11
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 0 0 1 {name=l16 lab=ri9}
C {sky130_fd_pr/res_high_po.sym} 450 0 1 0 {name=R12
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 550 0 1 0 {name=R13
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 0 0 1 {name=l17 lab=rn1}
C {sky130_fd_pr/res_high_po.sym} 650 0 1 0 {name=R14
W=1.41
L=3.11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -650 -40 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 3 0 {name=MSW
W=5
L=0.15
nf=1
mult=7
ad="'int((nf+1)/2)*W/nf*0.29'"
as="'int((nf+2)/2)*W/nf*0.29'"
pd="'2*int((nf+1)/2)*(W/nf+0.29)'"
ps="'2*int((nf+2)/2)*(W/nf+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -500 300 0 1 {name=l19 lab=ta}
C {devices/lab_pin.sym} 500 300 0 0 {name=l20 lab=tb}
C {devices/lab_pin.sym} 0 190 0 0 {name=l21 lab=vss}
T {pga_gm, written by pinsize views from sizing.toml (sizing fingerprint 688f9a10bbddd952); do not edit} -1120 550 0 0 0.4 0.4 {}
