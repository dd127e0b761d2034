* pga_bias, written by pinsize views from sizing.toml (sizing fingerprint 3076e4f72d45dc45); do not edit
.subckt pga_bias vbp vbi vfb ct vcm_ref vdd vss
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMN2 vbp vbn rsrc vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=8 m=8
XRR1 rsrc rr1 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR3 rr2 rr3 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR4 rr3 rr4 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR5 rr4 rr5 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR6 rr5 rr6 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR7 rr6 rr7 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR8 rr7 rr8 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR9 rr8 rr9 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR10 rr9 rr10 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR11 rr10 rr11 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR12 rr11 rr12 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR13 rr12 rr13 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR14 rr13 rr14 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR15 rr14 rr15 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR16 rr15 rr16 vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR17 rr16 vss vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XMS1 vbp su vbn vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMS2 su vbn vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMS3 su vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMN3 vbp_ota vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XMP8 vbp_ota vq trep trep sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=16 m=16
XMP3 trep vbp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=16 m=16
XMP5A vr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMP5B vbi vbp vr vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMN4 vbi vbi vbis vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XRV1 vbis rv1 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRV2 rv1 rv2 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRV3 rv2 rv3 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRV4 rv3 vss vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XMP4 tail vbp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=8 m=8
XMP6 da ctdiv tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=4 m=4
XMP7 db vq tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=4 m=4
XMN5 db vfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=3 m=3
XMN6 da oa vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=5 m=5
XMN7 db oa vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=3 m=3
XMP9 oa vbp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XMP10 vfb vbp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XRA1 oa ra1 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA4 ra3 ra4 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA5 ra4 ra5 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA6 ra5 ra6 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA7 ra6 ra7 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA8 ra7 ra8 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA9 ra8 da vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB1 vfb rb1 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB7 rb6 rb7 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB8 rb7 rb8 vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB9 rb8 db vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRC1 vdd c1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=25 mult=1 m=1
XRC2 c1 vcm_ref vss sky130_fd_pr__res_xhigh_po W=0.35 L=25 mult=1 m=1
XRC3 vcm_ref c3 vss sky130_fd_pr__res_xhigh_po W=0.35 L=25 mult=1 m=1
XRC4 c3 vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=25 mult=1 m=1
XRQ1 vdd q1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=135 mult=1 m=1
XRQ2 q1 q2 vss sky130_fd_pr__res_xhigh_po W=0.35 L=135 mult=1 m=1
XRQ3 q2 vq vss sky130_fd_pr__res_xhigh_po W=0.35 L=135 mult=1 m=1
XRQ4 vq vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=135 mult=1 m=1
XRD1 ct ctdiv vss sky130_fd_pr__res_xhigh_po W=0.35 L=135 mult=1 m=1
XRD2 ctdiv vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=135 mult=1 m=1
XCD1 ct ctdiv sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XCD2 ctdiv vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
.ends pga_bias
