* pga_gm large-signal transconductance at rs = 1, @CORNER@, @TEMP@ C, @VDD@ V
.lib @LIB@ @CORNER@
.include design/pga_gm/pga_gm.spice
.temp @TEMP@
.param vsup=@VDD@ vbi=0.72

* BIAS
vdd vdd 0 {vsup}
vss vss 0 0
vrs rs 0 {vsup}
ibp vbp 0 10u
xmb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 m=2

* DIFFERENTIAL INPUT ABOUT VBI, OUTPUTS HELD AT VDD/2
vid id 0 0
egp gp 0 vol='vbi + v(id)/2'
egn gn 0 vol='vbi - v(id)/2'
vop outp 0 {vsup/2}
von outn 0 {vsup/2}

xdut gp gn outp outn vbp rs vdd vss pga_gm

.control
set num_threads=1
dc vid -0.2 0.2 0.002
let iout = i(vop) - i(von)
let gm = deriv(iout)
meas dc iout_max max iout
meas dc iout_min min iout
meas dc gm0 find gm at=0
print iout_max iout_min gm0
wrdata build/pga_gm/gm_swing.txt iout
.endc
.end
