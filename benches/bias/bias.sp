* bias: 10 uA output and CMFB tail current of pga_bias, vcm_ref under a DC load

* SUPPLY, CENTRE TAP AND VCM_REF LOAD
vdd vdd 0 {vdd}
vss vss 0 0
vct ct 0 {vdd/2}
iload vcm_ref 0 0

xdut vbp vbi vfb ct vcm_ref vdd vss pga_bias

.control
set num_threads=1
op
let ibias_ua = 1e6 * @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[id]
let tail_ua = 1e6 * @m.xdut.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]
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
