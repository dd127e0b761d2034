* Input-referred noise of code 7 at 2 MHz and supply current of pga_core, tt, 27 C, 1.2 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.2
.include standins.inc

.control
set num_threads=1
op
let idd_ua = 1e6 * i(vmeas)
let m8_ua = 1e6 * @m.xdut.xgm.xm8p.msky130_fd_pr__nfet_01v8[id]
let m12_ua = 1e6 * @m.xdut.xm12p.msky130_fd_pr__pfet_01v8_lvt[id]
let m14_ua = 1e6 * @m.xdut.xm14p.msky130_fd_pr__nfet_01v8[id]
print idd_ua m8_ua m12_ua m14_ua v(vfb)
noise v(outp, outn) vid lin 1 2e6 2e6 1
setplot noise1
let irn_nv = 1e9 * inoise_spectrum
let onoise_nv = 1e9 * onoise_spectrum
print irn_nv onoise_nv
.endc
.end
