* Closed-loop common-mode step of pga, equal current steps into both outputs
.lib @LIB@ tt
.include @ROOT@/design/pga_gm/pga_gm.spice
.include @ROOT@/design/pga_core/pga_core.spice
.include @ROOT@/design/pga_bias/pga_bias.spice
.include @ROOT@/design/pga/pga.spice
.temp 27
.param vdd=1.2 step=100n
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

* STEP
istepp 0 outp pulse(0 {step} 100n 1n 1n 1 2)
istepn 0 outn pulse(0 {step} 100n 1n 1n 1 2)

.control
set num_threads=1
tran 1n 3u 0 2n
let cm = (v(outp) + v(outn))/2
meas tran base find cm at=90n
meas tran peak max cm from=100n to=3u
meas tran settled find cm at=3u
let overshoot = (peak - settled)/(settled - base)
let rise_mv = 1000*(settled - base)
print overshoot rise_mv
.endc
.end
