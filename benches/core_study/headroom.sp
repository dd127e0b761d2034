* Saturation margin of M12 and M14 at code 7, @CORNER@, @TEMP@ C, @VDD@ V
.lib @LIB@ @CORNER@
.temp @TEMP@
.param vsup=@VDD@
.include standins.inc

.control
set num_threads=1
op
let vsd12 = v(vdd) - v(outp)
let vsat12 = abs(@m.xdut.xm12p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds14 = v(outp)
let vsat14 = @m.xdut.xm14p.msky130_fd_pr__nfet_01v8[vdsat]
let margin12 = vsd12 - vsat12
let margin14 = vds14 - vsat14
let i12 = @m.xdut.xm12p.msky130_fd_pr__pfet_01v8_lvt[id]
let i14 = @m.xdut.xm14p.msky130_fd_pr__nfet_01v8[id]
print v(xdut.gb0) v(xdut.gb3) v(xdut.rsi)
print v(outp) v(outn) v(vfb) vsd12 vsat12 margin12 vds14 vsat14 margin14 i12 i14
.endc
.end
