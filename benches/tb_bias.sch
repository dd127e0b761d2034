v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench bias, its whole netlist in the code block below} 0 -80 0 0 0.6 0.6 {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="* bias: bias current of pga_bias and vcm_ref error under a 100 nA DC load, in SI units for CACE
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/design/pga_bias/pga_bias.spice
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}

* SUPPLY, CENTRE TAP AND VCM_REF LOAD
vdd vdd 0 \{vdd\}
vss vss 0 0
vct ct 0 \{vdd/2\}
iload vcm_ref 0 0

xdut vbp vbi vfb ct vcm_ref vdd vss pga_bias

.control
set num_threads=1
op
let ibias = @m.xdut.xmn3.msky130_fd_pr__nfet_01v8[id]
set bias_current = \"$&ibias\"

* 100 NA DRAWN FROM VCM_REF, THEN PUSHED INTO IT
alter iload dc = 100n
op
let drawn = abs(v(vcm_ref) - v(vdd) / 2)
set drawn = \"$&drawn\"
alter iload dc = -100n
op
let pushed = abs(v(vcm_ref) - v(vdd) / 2)
let worst = (pushed gt $drawn) * pushed + (pushed le $drawn) * $drawn

echo $bias_current $&worst > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
.end"}
