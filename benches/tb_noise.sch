v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench noise, its whole netlist in the code block below} 0 -80 0 0 0.6 0.6 {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="* noise: input-referred noise density at 2 MHz, code 7, gate-bias strings counted, in V/rtHz for CACE
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/design/pga_gm/pga_gm.spice
.include CACE\{root\}/design/pga_core/pga_core.spice
.include CACE\{root\}/design/pga_bias/pga_bias.spice
.include CACE\{root\}/design/pga/pga.spice
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}

* SUPPLY, INPUTS AND CODE
vdd vdd 0 \{vdd\}
vss vss 0 0
vic cm 0 \{vdd/2\}
vid id 0 dc 0 ac 1
einp inp cm id 0 0.5
einn inn cm id 0 -0.5
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vrs rs 0 \{vdd\}

xdut vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref pga
cop outp 0 CACE\{cl\}
con outn 0 CACE\{cl\}

* GATE-BIAS STRING STAND-INS
* The kit's res_xhigh_po body is a resistance that depends on its own voltage, and ngspice gives such a
* resistor no thermal noise. Across each string from vbi to the gate of M1, a plain resistor of the string's
* resistance adds its 4kT/R and a transconductance of minus its conductance takes its current back out, so
* the operating point and every gain stay as they are. Both values are set in the control block.
rstandp xdut.xcore.gp xdut.vbi 1e12
gstandp xdut.xcore.gp xdut.vbi xdut.xcore.gp xdut.vbi -1e-12
rstandn xdut.xcore.gn xdut.vbi 1e12
gstandn xdut.xcore.gn xdut.vbi xdut.xcore.gn xdut.vbi -1e-12

* Test currents into both gates, zero except while the strings are measured
iprobep 0 xdut.xcore.gp dc 0
iproben 0 xdut.xcore.gn dc 0

.control
set num_threads=1

* STRING RESISTANCE AT THIS CORNER
* The gates draw no current, so 10 nA is pushed through each string and the change of its voltage gives R.
op
let dropp = v(xdut.xcore.gp) - v(xdut.vbi)
let dropn = v(xdut.xcore.gn) - v(xdut.vbi)
set dropp0 = \"$&dropp\"
set dropn0 = \"$&dropn\"
alter iprobep dc = 10n
alter iproben dc = 10n
op
let rbias_p = (v(xdut.xcore.gp) - v(xdut.vbi) - $dropp0) / 10n
let rbias_n = (v(xdut.xcore.gn) - v(xdut.vbi) - $dropn0) / 10n
let rbias_p_kohm = rbias_p / 1e3
let rbias_n_kohm = rbias_n / 1e3
print rbias_p_kohm rbias_n_kohm
* A string outside half to twice its 800 kOhm means the stand-ins sit on the wrong nets
if rbias_p < 400e3 or rbias_p > 1.6e6 or rbias_n < 400e3 or rbias_n > 1.6e6
  echo noise: a gate-bias string reads outside 400 kOhm to 1.6 MOhm
  quit 1
end
let gp = -1 / rbias_p
let gn = -1 / rbias_n
alter iprobep dc = 0
alter iproben dc = 0
alter rstandp = $&rbias_p
alter rstandn = $&rbias_n
alter @gstandp[gain] = $&gp
alter @gstandn[gain] = $&gn

* NOISE AT CODE 7
noise v(outp, outn) vid lin 1 CACE\{f_gain\} CACE\{f_gain\}
let input_noise = inoise_spectrum
echo $&input_noise > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
.end"}
