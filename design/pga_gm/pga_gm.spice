* pga_gm, written by pinsize views from sizing.toml (sizing fingerprint 688f9a10bbddd952); do not edit
.subckt pga_gm gp gn outp outn vbp rs vdd vss
XM1P xp gp sp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=6 m=6
XM2P xp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XM6P sp xp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XM8P outp xp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=4 m=4
XM1N xn gn sn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=6 m=6
XM2N xn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XM6N sn xn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XM8N outn xn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=4 m=4
XR1 sp rp1 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR2 rp1 ta vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR3 ta ri1 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR4 ri1 ri2 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR5 ri2 ri3 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR6 ri3 ri4 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR7 ri4 ri5 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR8 ri5 ri6 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR9 ri6 ri7 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR10 ri7 ri8 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR11 ri8 ri9 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR12 ri9 tb vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR13 tb rn1 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XR14 rn1 sn vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XMSW ta rs tb vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=7 m=7
.ends pga_gm
