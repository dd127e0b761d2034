* pga_bias, written by pinsize views from sizing.toml (sizing fingerprint 095af0e561425071); do not edit
.subckt pga_bias vbp vbi vfb ct vcm_ref vdd vss
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMN2 vbp vbn rsrc vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=8 m=8
XRR[1] rsrc rr[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[2] rr[1] rr[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[3] rr[2] rr[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[4] rr[3] rr[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[5] rr[4] rr[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[6] rr[5] rr[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[7] rr[6] rr[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[8] rr[7] rr[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[9] rr[8] rr[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[10] rr[9] rr[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[11] rr[10] rr[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[12] rr[11] rr[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[13] rr[12] rr[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[14] rr[13] rr[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[15] rr[14] rr[15] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[16] rr[15] rr[16] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[17] rr[16] rr[17] vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XRR[18] rr[17] vss vss sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
XMS1 vbp su vbn vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMS2 su vbn vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMS3 su vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMN3 vbp_ota vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XMP8 vbp_ota vq trep trep sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=16 m=16
XMP3 trep vbp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=16 m=16
XMP5A vr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMP5B vbi vbp vr vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XMN4 vbi vbi vbis vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XRV[1] vbis rv[1] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRV[2] rv[1] rv[2] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRV[3] rv[2] rv[3] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRV[4] rv[3] vss vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XMP4 tail vbp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=12 m=12
XMP6 da ctdiv tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=6 m=6
XMP7 db vq tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=6 m=6
XMN5 db vfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XMN6 da oa vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=5 m=5
XMN7 db oa vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=4 m=4
XMP9 oa vbp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XMP10 vfb vbp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
XRA[1] oa ra[1] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA[2] ra[1] ra[2] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA[3] ra[2] ra[3] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA[4] ra[3] ra[4] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA[5] ra[4] ra[5] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA[6] ra[5] ra[6] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA[7] ra[6] ra[7] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA[8] ra[7] ra[8] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA[9] ra[8] ra[9] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRA[10] ra[9] da vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB[1] vfb rb[1] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB[2] rb[1] rb[2] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB[3] rb[2] rb[3] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB[4] rb[3] rb[4] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB[5] rb[4] rb[5] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB[6] rb[5] rb[6] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB[7] rb[6] rb[7] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB[8] rb[7] rb[8] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB[9] rb[8] rb[9] vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRB[10] rb[9] db vss sky130_fd_pr__res_high_po W=0.69 L=42.5 mult=1 m=1
XRC1 vdd c1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.59 mult=1 m=1
XRC2 c1 vcm_ref vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.59 mult=1 m=1
XRC3 vcm_ref c3 vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.59 mult=1 m=1
XRC4 c3 vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.59 mult=1 m=1
XRQ1 vdd q1 vss sky130_fd_pr__res_xhigh_po W=0.35 L=135.65 mult=1 m=1
XRQ2 q1 q2 vss sky130_fd_pr__res_xhigh_po W=0.35 L=135.65 mult=1 m=1
XRQ3 q2 vq vss sky130_fd_pr__res_xhigh_po W=0.35 L=135.65 mult=1 m=1
XRQ4 vq vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=135.65 mult=1 m=1
XRD1[1] ct rd1[1] vss sky130_fd_pr__res_xhigh_po W=0.35 L=135.65 mult=1 m=1
XRD1[2] rd1[1] ctdiv vss sky130_fd_pr__res_xhigh_po W=0.35 L=135.65 mult=1 m=1
XRD2[1] ctdiv rd2[1] vss sky130_fd_pr__res_xhigh_po W=0.35 L=135.65 mult=1 m=1
XRD2[2] rd2[1] vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=135.65 mult=1 m=1
XCD1 ct ctdiv sky130_fd_pr__cap_mim_m3_1 W=9.825 L=9.825 MF=1 m=1
XCD2 ctdiv vss sky130_fd_pr__cap_mim_m3_1 W=18.745 L=18.745 MF=1 m=1
.ends pga_bias
