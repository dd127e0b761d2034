* Unit values of the load, bias and coupling units, @CORNER@, @TEMP@ C
.lib @LIB@ @CORNER@
.temp @TEMP@

vu u 0 1
xru u 0 0 sky130_fd_pr__res_high_po W=1.41 L=3.2 mult=1 m=1
vb b 0 1
xrb b 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=13.6 mult=1 m=1
vc c 0 dc 0 ac 1
xc1 c 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1

.control
set num_threads=1
op
let ru_kohm = 1e-3 / (-i(vu))
let rb_kohm = 1e-3 / (-i(vb))
print ru_kohm rb_kohm
ac lin 1 2e6 2e6
let c1_ff = 1e15 * abs(i(vc)) / (2 * pi * 2e6)
print c1_ff
.endc
.end
