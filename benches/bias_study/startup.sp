* pga_bias start-up: supply ramp from 0 V with every node at 0
.lib @LIB@ @CORNER@
.include @NETLIST@
.temp @TEMP@
.param vsup=@VDD@ ramp=@RAMP@

vdd vdd 0 pwl(0 0 {ramp} {vsup})
vss vss 0 0
ect ct 0 vdd 0 0.5
xb vbp vbi vfb ct vcm_ref vdd vss pga_bias

.control
set num_threads=1
save v(vdd) v(vbp) v(vfb) @m.xb.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xb.xms2.msky130_fd_pr__pfet_01v8[id] @m.xb.xms1.msky130_fd_pr__nfet_01v8[id]
tran @STEP@ @STOP@ 0 @MAXSTEP@ uic
let ibias = abs(@m.xb.xmp3.msky130_fd_pr__pfet_01v8_lvt[id])
let istart = abs(@m.xb.xms2.msky130_fd_pr__pfet_01v8[id])
let ikick = abs(@m.xb.xms1.msky130_fd_pr__nfet_01v8[id])
let last = length(ibias) - 1
let ibias_end = ibias[last]
let istart_end = istart[last]
let vbp_end = v(vbp)[last]
print ibias_end istart_end vbp_end
meas tran istart_peak max istart
meas tran ikick_peak max ikick
meas tran t_half when ibias=@HALF@ rise=1
print istart_peak ikick_peak
.endc
.end
