v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -260 -180 -260 {lab=inp}
N -160 -220 -180 -220 {lab=inn}
N 160 -260 180 -260 {lab=outp}
N 160 -220 180 -220 {lab=outn}
N -160 -180 -180 -180 {lab=b3}
N -160 -140 -180 -140 {lab=b2}
N -160 -100 -180 -100 {lab=b1}
N -160 -60 -180 -60 {lab=b0}
N -160 -20 -180 -20 {lab=rs}
N -160 20 -180 20 {lab=vbp}
N -160 60 -180 60 {lab=vbi}
N -160 100 -180 100 {lab=vfb}
N 160 -180 180 -180 {lab=ct}
N 0 -320 0 -340 {lab=vdd}
N 0 160 0 180 {lab=vss}
N -160 260 -140 260 {lab=vbp}
N -160 300 -140 300 {lab=vbi}
N -160 340 -140 340 {lab=vfb}
N -400 320 -420 320 {lab=ct}
N -160 380 -140 380 {lab=vcm_ref}
N -280 200 -280 180 {lab=vdd}
N -280 440 -280 460 {lab=vss}
T {pga, the PGA: signal path and its bias block} -700 -460 0 0 0.6 0.6 {}
C {devices/iopin.sym} -660 -340 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -660 -300 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/ipin.sym} -660 -260 0 0 {name=p3 lab=inp sim_pinnumber=3}
C {devices/ipin.sym} -660 -220 0 0 {name=p4 lab=inn sim_pinnumber=4}
C {devices/opin.sym} -660 -180 0 0 {name=p5 lab=outp sim_pinnumber=5}
C {devices/opin.sym} -660 -140 0 0 {name=p6 lab=outn sim_pinnumber=6}
C {devices/ipin.sym} -660 -100 0 0 {name=p7 lab=b3 sim_pinnumber=7}
C {devices/ipin.sym} -660 -60 0 0 {name=p8 lab=b2 sim_pinnumber=8}
C {devices/ipin.sym} -660 -20 0 0 {name=p9 lab=b1 sim_pinnumber=9}
C {devices/ipin.sym} -660 20 0 0 {name=p10 lab=b0 sim_pinnumber=10}
C {devices/ipin.sym} -660 60 0 0 {name=p11 lab=rs sim_pinnumber=11}
C {devices/opin.sym} -660 100 0 0 {name=p12 lab=vcm_ref sim_pinnumber=12}
C {pga_core.sym} 0 -80 0 0 {name=XCORE}
C {devices/lab_pin.sym} -180 -260 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 180 -260 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 180 -220 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l5 lab=b3}
C {devices/lab_pin.sym} -180 -140 0 0 {name=l6 lab=b2}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l7 lab=b1}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l8 lab=b0}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l9 lab=rs}
C {devices/lab_pin.sym} -180 20 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} -180 60 0 0 {name=l11 lab=vbi}
C {devices/lab_pin.sym} -180 100 0 0 {name=l12 lab=vfb}
C {devices/lab_pin.sym} 180 -180 0 1 {name=l13 lab=ct}
C {devices/lab_pin.sym} 0 -340 1 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 0 180 1 1 {name=l15 lab=vss}
C {pga_bias.sym} -280 320 0 0 {name=XBIAS}
C {devices/lab_pin.sym} -140 260 0 1 {name=l16 lab=vbp}
C {devices/lab_pin.sym} -140 300 0 1 {name=l17 lab=vbi}
C {devices/lab_pin.sym} -140 340 0 1 {name=l18 lab=vfb}
C {devices/lab_pin.sym} -420 320 0 0 {name=l19 lab=ct}
C {devices/lab_pin.sym} -140 380 0 1 {name=l20 lab=vcm_ref}
C {devices/lab_pin.sym} -280 180 1 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -280 460 1 1 {name=l22 lab=vss}
T {pga, written by pinsize views from sizing.toml (sizing fingerprint 688f9a10bbddd952); do not edit} -660 540 0 0 0.4 0.4 {}
