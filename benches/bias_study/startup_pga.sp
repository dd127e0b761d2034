* whole pga start-up: supply ramp from 0 V with every node at 0, code 7
.lib @LIB@ @CORNER@
.include @ROOT@/design/pga_gm/pga_gm.spice
.include @CORE@
.include @NETLIST@
.temp @TEMP@
.param vsup=@VDD@ ramp=@RAMP@

* SUPPLY, INPUTS AT VDD/2 AND CODE 7
vdd vdd 0 pwl(0 0 {ramp} {vsup})
vss vss 0 0
einp inp 0 vdd 0 0.5
einn inn 0 vdd 0 0.5
eb3 b3 0 vss 0 1
eb2 b2 0 vss 0 1
eb1 b1 0 vss 0 1
eb0 b0 0 vss 0 1
ers rs 0 vdd 0 1
cop outp 0 2p
con outn 0 2p

xcore inp inn outp outn b3 b2 b1 b0 rs vbp vbi vfb ct vdd vss pga_core
xbias vbp vbi vfb ct vcm_ref vdd vss pga_bias

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(vfb) @m.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]
tran @STEP@ @STOP@ 0 @MAXSTEP@ uic
let ibias = abs(@m.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id])
let cm = (v(outp) + v(outn))/2 - v(vdd)/2
let last = length(ibias) - 1
let ibias_end = ibias[last]
let cm_end = cm[last]
let vfb_end = v(vfb)[last]
print ibias_end cm_end vfb_end
meas tran t_half when ibias=@HALF@ rise=1
.endc
.end
