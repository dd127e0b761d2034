* pga_core, written by pinsize views from sizing.toml (sizing fingerprint 688f9a10bbddd952); do not edit
.subckt pga_core inp inn outp outn b3 b2 b1 b0 rs vbp vbi vfb ct vdd vss
XGM gp gn outp outn vbp rsi vdd vss pga_gm
XC1P[1] gp inp sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XC1P[2] gp inp sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XC1P[3] gp inp sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XC1P[4] gp inp sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XRBP[1] vbi bp[1] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBP[2] bp[1] bp[2] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBP[3] bp[2] bp[3] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBP[4] bp[3] bp[4] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBP[5] bp[4] bp[5] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBP[6] bp[5] bp[6] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBP[7] bp[6] bp[7] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBP[8] bp[7] gp vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XC1N[1] gn inn sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XC1N[2] gn inn sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XC1N[3] gn inn sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XC1N[4] gn inn sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
XRBN[1] vbi bn[1] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBN[2] bn[1] bn[2] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBN[3] bn[2] bn[3] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBN[4] bn[3] bn[4] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBN[5] bn[4] bn[5] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBN[6] bn[5] bn[6] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBN[7] bn[6] bn[7] vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XRBN[8] bn[7] gn vss sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
XM12P outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=5 m=5
XM14P outp vfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=6 m=6
XM12N outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=5 m=5
XM14N outn vfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=6 m=6
XRFP[1] outp fp[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[2] fp[1] fp[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[3] fp[2] fp[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[4] fp[3] fp[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[5] fp[4] fp[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[6] fp[5] fp[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[7] fp[6] fp[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[8] fp[7] fp[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[9] fp[8] fp[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[10] fp[9] fp[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[11] fp[10] fp[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[12] fp[11] fp[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[13] fp[12] fp[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[14] fp[13] fp[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFP[15] fp[14] ct vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[1] ct fn[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[2] fn[1] fn[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[3] fn[2] fn[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[4] fn[3] fn[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[5] fn[4] fn[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[6] fn[5] fn[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[7] fn[6] fn[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[8] fn[7] fn[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[9] fn[8] fn[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[10] fn[9] fn[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[11] fn[10] fn[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[12] fn[11] fn[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[13] fn[12] fn[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[14] fn[13] fn[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRFN[15] fn[14] outn vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[1] outp s0p[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[2] s0p[1] s0p[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[3] s0p[2] s0p[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[4] s0p[3] s0p[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[5] s0p[4] s0p[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[6] s0p[5] s0p[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[7] s0p[6] s0p[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[8] s0p[7] s0p[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[9] s0p[8] s0p[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[10] s0p[9] s0p[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[11] s0p[10] s0p[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[12] s0p[11] s0p[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[13] s0p[12] s0p[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[14] s0p[13] s0p[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[15] s0p[14] s0p[15] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[16] s0p[15] s0p[16] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[17] s0p[16] s0p[17] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[18] s0p[17] s0p[18] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[19] s0p[18] s0p[19] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[20] s0p[19] s0p[20] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[21] s0p[20] s0p[21] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[22] s0p[21] s0p[22] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[23] s0p[22] s0p[23] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[24] s0p[23] s0p[24] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[25] s0p[24] s0p[25] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[26] s0p[25] s0p[26] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[27] s0p[26] s0p[27] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[28] s0p[27] s0p[28] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[29] s0p[28] s0p[29] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[30] s0p[29] s0p[30] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[31] s0p[30] s0p[31] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[32] s0p[31] s0p[32] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[33] s0p[32] s0p[33] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0P[34] s0p[33] ap0 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XSW0 ap0 gb0 an0 ct sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=10 m=10
XRS0N[1] an0 s0n[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[2] s0n[1] s0n[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[3] s0n[2] s0n[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[4] s0n[3] s0n[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[5] s0n[4] s0n[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[6] s0n[5] s0n[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[7] s0n[6] s0n[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[8] s0n[7] s0n[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[9] s0n[8] s0n[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[10] s0n[9] s0n[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[11] s0n[10] s0n[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[12] s0n[11] s0n[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[13] s0n[12] s0n[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[14] s0n[13] s0n[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[15] s0n[14] s0n[15] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[16] s0n[15] s0n[16] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[17] s0n[16] s0n[17] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[18] s0n[17] s0n[18] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[19] s0n[18] s0n[19] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[20] s0n[19] s0n[20] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[21] s0n[20] s0n[21] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[22] s0n[21] s0n[22] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[23] s0n[22] s0n[23] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[24] s0n[23] s0n[24] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[25] s0n[24] s0n[25] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[26] s0n[25] s0n[26] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[27] s0n[26] s0n[27] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[28] s0n[27] s0n[28] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[29] s0n[28] s0n[29] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[30] s0n[29] s0n[30] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[31] s0n[30] s0n[31] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[32] s0n[31] s0n[32] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[33] s0n[32] s0n[33] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS0N[34] s0n[33] outn vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[1] outp s1p[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[2] s1p[1] s1p[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[3] s1p[2] s1p[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[4] s1p[3] s1p[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[5] s1p[4] s1p[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[6] s1p[5] s1p[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[7] s1p[6] s1p[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[8] s1p[7] s1p[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[9] s1p[8] s1p[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[10] s1p[9] s1p[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[11] s1p[10] s1p[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[12] s1p[11] s1p[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[13] s1p[12] s1p[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[14] s1p[13] s1p[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[15] s1p[14] s1p[15] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[16] s1p[15] s1p[16] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[17] s1p[16] s1p[17] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[18] s1p[17] s1p[18] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[19] s1p[18] s1p[19] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[20] s1p[19] s1p[20] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[21] s1p[20] s1p[21] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[22] s1p[21] s1p[22] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[23] s1p[22] s1p[23] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[24] s1p[23] s1p[24] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[25] s1p[24] s1p[25] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1P[26] s1p[25] ap1 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XSW1 ap1 gb1 an1 ct sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=12 m=12
XRS1N[1] an1 s1n[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[2] s1n[1] s1n[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[3] s1n[2] s1n[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[4] s1n[3] s1n[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[5] s1n[4] s1n[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[6] s1n[5] s1n[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[7] s1n[6] s1n[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[8] s1n[7] s1n[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[9] s1n[8] s1n[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[10] s1n[9] s1n[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[11] s1n[10] s1n[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[12] s1n[11] s1n[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[13] s1n[12] s1n[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[14] s1n[13] s1n[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[15] s1n[14] s1n[15] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[16] s1n[15] s1n[16] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[17] s1n[16] s1n[17] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[18] s1n[17] s1n[18] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[19] s1n[18] s1n[19] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[20] s1n[19] s1n[20] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[21] s1n[20] s1n[21] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[22] s1n[21] s1n[22] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[23] s1n[22] s1n[23] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[24] s1n[23] s1n[24] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[25] s1n[24] s1n[25] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS1N[26] s1n[25] outn vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[1] outp s2p[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[2] s2p[1] s2p[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[3] s2p[2] s2p[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[4] s2p[3] s2p[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[5] s2p[4] s2p[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[6] s2p[5] s2p[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[7] s2p[6] s2p[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[8] s2p[7] s2p[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[9] s2p[8] s2p[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[10] s2p[9] s2p[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[11] s2p[10] s2p[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[12] s2p[11] s2p[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[13] s2p[12] s2p[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[14] s2p[13] s2p[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[15] s2p[14] s2p[15] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[16] s2p[15] s2p[16] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[17] s2p[16] s2p[17] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[18] s2p[17] s2p[18] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[19] s2p[18] s2p[19] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2P[20] s2p[19] ap2 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XSW2 ap2 gb2 an2 ct sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=16 m=16
XRS2N[1] an2 s2n[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[2] s2n[1] s2n[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[3] s2n[2] s2n[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[4] s2n[3] s2n[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[5] s2n[4] s2n[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[6] s2n[5] s2n[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[7] s2n[6] s2n[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[8] s2n[7] s2n[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[9] s2n[8] s2n[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[10] s2n[9] s2n[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[11] s2n[10] s2n[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[12] s2n[11] s2n[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[13] s2n[12] s2n[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[14] s2n[13] s2n[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[15] s2n[14] s2n[15] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[16] s2n[15] s2n[16] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[17] s2n[16] s2n[17] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[18] s2n[17] s2n[18] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[19] s2n[18] s2n[19] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS2N[20] s2n[19] outn vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[1] outp s3p[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[2] s3p[1] s3p[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[3] s3p[2] s3p[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[4] s3p[3] s3p[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[5] s3p[4] s3p[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[6] s3p[5] s3p[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[7] s3p[6] s3p[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[8] s3p[7] s3p[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[9] s3p[8] s3p[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[10] s3p[9] s3p[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[11] s3p[10] s3p[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[12] s3p[11] s3p[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[13] s3p[12] s3p[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[14] s3p[13] s3p[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3P[15] s3p[14] ap3 vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XSW3 ap3 gb3 an3 ct sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=21 m=21
XRS3N[1] an3 s3n[1] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[2] s3n[1] s3n[2] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[3] s3n[2] s3n[3] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[4] s3n[3] s3n[4] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[5] s3n[4] s3n[5] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[6] s3n[5] s3n[6] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[7] s3n[6] s3n[7] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[8] s3n[7] s3n[8] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[9] s3n[8] s3n[9] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[10] s3n[9] s3n[10] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[11] s3n[10] s3n[11] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[12] s3n[11] s3n[12] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[13] s3n[12] s3n[13] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[14] s3n[13] s3n[14] vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XRS3N[15] s3n[14] outn vss sky130_fd_pr__res_high_po W=1.41 L=3.11 mult=1 m=1
XMPB0 gb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNB0 gb0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPB1 gb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNB1 gb1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPB2 gb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNB2 gb2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPB3 gb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNB3 gb3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPR1 rsb rs vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNR1 rsb rs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPR2 rsi rsb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNR2 rsi rsb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends pga_core
