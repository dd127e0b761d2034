* bias: 10 uA output and CMFB tail current of pga_bias, vcm_ref under a DC load

* SUPPLY, CENTRE TAP AND VCM_REF LOAD
vdd vdd 0 {vdd}
vss vss 0 0
vct ct 0 {vdd/2}
iload vcm_ref 0 0

xdut vbp vbi vfb ct vcm_ref vdd vss pga_bias

* CURRENT SENSES
* Extraction renumbers the devices, so MN3 and MP4 are read through copies of themselves
* (same model, size and count) at their own gate, drain and source voltages, taken from
* the inner nets. The sizes must follow design/pga_bias/pga_bias.spice.
eibias dibias 0 xdut.vbp_ota 0 1
vibias dibias sibias 0
xsense3 sibias xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058
+ nrs=0.058 sa=0 sb=0 sd=0 mult=2 m=2
etail dtail 0 xdut.tail 0 1
vtail stail dtail 0
xsense4 stail xdut.vbp_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=12 m=12

.control
set num_threads=1
op
let ibias_ua = 1e6 * i(vibias)
let tail_ua = 1e6 * i(vtail)
print ibias_ua tail_ua

* 100 NA DRAWN FROM VCM_REF, THEN PUSHED INTO IT
* Both prints carry the row's name, so the row is judged on the worse of the two.
alter iload dc = 100n
op
let vcm_ref_err_mv = 1e3 * abs(v(vcm_ref) - v(vdd) / 2)
print vcm_ref_err_mv
alter iload dc = -100n
op
let vcm_ref_err_mv = 1e3 * abs(v(vcm_ref) - v(vdd) / 2)
print vcm_ref_err_mv
.endc
.end
