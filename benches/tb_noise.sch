v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench noise, its whole netlist in the code block below} 0 -80 0 0 0.6 0.6 {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="* noise: input-referred noise density at 2 MHz, code 7, in V/rtHz for CACE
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

.control
set num_threads=1
noise v(outp, outn) vid lin 1 CACE\{f_gain\} CACE\{f_gain\}
setplot noise1
let input_noise = inoise_spectrum
echo $&input_noise > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
.end"}
