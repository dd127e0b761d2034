* pga
.subckt pga vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref
xcore_xm12p outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=5 nf=1 m=1
xcore_xm14p outp vfb vss vss sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 m=1
xcore_xm14p_2 vss vfb outp vss sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 m=1
xcore_xm12n outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=5 nf=1 m=1
xcore_xm14n outn vfb vss vss sky130_fd_pr__nfet_01v8 l=1
+ w=5 nf=1 m=1
xcore_xrfp_1 outp ct vss sky130_fd_pr__res_high_po w=1.41 l=3.035
xcore_xrfn_1 ct outn vss sky130_fd_pr__res_high_po w=1.41 l=3.035
xbias_xmp10 vfb xbias_vbp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=5 nf=1 m=1
xbias_xmn5 xbias_db vfb vss vss sky130_fd_pr__nfet_01v8 l=1 w=5 nf=1 m=1
xbias_xmp7 xbias_db xbias_vq xbias_tail xbias_tail sky130_fd_pr__pfet_01v8_lvt l=1 w=5 nf=1 m=1
xbias_xrb_1 vfb xbias_rb_1 vss sky130_fd_pr__res_high_po w=0.69 l=42.5
C0 vfb vss 1.52f
C1 outp vss 3.1f
C2 xbias_db vss 0.8f
.ends
