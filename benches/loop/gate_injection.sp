* CMFB loop gain of pga by a voltage source in series with the gate of MP6, code 7 (a cross-check of the loop probe)
* The test that runs this deck gives pga_bias a source Vinj from ctdiv to the gate of MP6 (net ginj). The gate
* draws no DC current and loads ctdiv far less than the sense divider drives it, so T = -v(ctdiv)/v(ginj).
.lib @LIB@ tt
.include @ROOT@/design/pga_gm/pga_gm.spice
.include @ROOT@/design/pga_core/pga_core.spice
.include @BIAS@
.include @ROOT@/design/pga/pga.spice
.temp 27
.param vdd=1.2
.options reltol=1e-4

* SUPPLY, INPUTS AND CODE 7
vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vrs rs 0 {vdd}
cop outp 0 2p
con outn 0 2p
xdut vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref pga

.control
set num_threads=1
set wr_singlescale
set numdgt=12
ac dec 40 1k 1g
let loopgain = -v(xdut.xbias.ctdiv)/v(xdut.xbias.ginj)
wrdata gate_injection.txt loopgain
.endc
.end
