* whole pga operating point with mismatch, one sample a seed, code 7
.lib @LIB@ @CORNER@
.include @ROOT@/design/pga_gm/pga_gm.spice
.include @CORE@
.include @NETLIST@
.option seed=@SEED@
.temp @TEMP@
.param vsup=@VDD@

* SUPPLY, INPUTS AND CODE 7
vdd vdd 0 {vsup}
vss vss 0 0
vinp inp 0 {vsup/2}
vinn inn 0 {vsup/2}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vrs rs 0 {vsup}
cop outp 0 2p
con outn 0 2p

xcore inp inn outp outn b3 b2 b1 b0 rs vbp vbi vfb ct vdd vss pga_core
xbias vbp vbi vfb ct vcm_ref vdd vss pga_bias

.control
set num_threads=1
op
let cm = (v(outp) + v(outn))/2 - @VDD@/2
print cm v(vfb)
print @m.xcore.xm14p.msky130_fd_pr__nfet_01v8[id] @m.xcore.xm14n.msky130_fd_pr__nfet_01v8[id]
.endc
.end
