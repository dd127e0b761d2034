v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench amp, its whole netlist in the code block below} 0 -80 0 0 0.6 0.6 {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="* amp: gain of every code, code-7 bandwidth, supply current, output common mode and its response to common-mode and supply inputs, in SI units for CACE
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/design/pga_gm/pga_gm.spice
.include CACE\{root\}/design/pga_core/pga_core.spice
.include CACE\{root\}/design/pga_bias/pga_bias.spice
.include CACE\{root\}/design/pga/pga.spice
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}

* SUPPLY, INPUTS AND CODE
vdd vdd 0 dc \{vdd\} ac 0
vss vss 0 0
vic cm 0 dc \{vdd/2\} ac 0
vid id 0 dc 0 ac 0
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
op
let vs = v(vdd)
set supply = \"$&vs\"

* BANDWIDTH OF CODE 7, THE STARTING CODE
alter @vid[acmag] = 1
ac dec 50 1e4 1e8
let g = db(v(outp) - v(outn))
meas ac peak_db max g
let edge = peak_db - 3
meas ac bw_hz when g = edge fall=last
set bandwidth = \"$&bw_hz\"

* EVERY CODE, KEEPING THE WORST VALUES
set gain_max = -1e3
set gain_min = 1e3
set monotonic = 1
set higher = 1e3
set idd_max = 0
set vocm_max = 0
set cm_to_cm_min = 1e3
set supply_to_cm_min = 1e3
foreach code 7 6 5 4 3 2 1 0
  let high = $code ge 4
  let pairs = high * (7 - $code) + (1 - high) * (3 - $code)
  alter vrs dc = high * $supply
  alter vb0 dc = (pairs gt 0) * $supply
  alter vb1 dc = (pairs gt 1) * $supply
  alter vb2 dc = (pairs gt 2) * $supply
  op
  let idd = -i(vdd)
  let vocm = abs((v(outp) + v(outn)) / 2 - $supply / 2)
  let idd_max = (idd gt $idd_max) * idd + (idd le $idd_max) * $idd_max
  let vocm_max = (vocm gt $vocm_max) * vocm + (vocm le $vocm_max) * $vocm_max
  set idd_max = \"$&idd_max\"
  set vocm_max = \"$&vocm_max\"

  alter @vid[acmag] = 1
  alter @vic[acmag] = 0
  alter @vdd[acmag] = 0
  ac lin 1 CACE\{f_gain\} CACE\{f_gain\}
  let adm = mag(v(outp) - v(outn))
  let gain = db(adm)
  let gain_max = (gain gt $gain_max) * gain + (gain le $gain_max) * $gain_max
  let gain_min = (gain lt $gain_min) * gain + (gain ge $gain_min) * $gain_min
  let monotonic = $monotonic * (gain lt $higher)
  set gain_max = \"$&gain_max\"
  set gain_min = \"$&gain_min\"
  set monotonic = \"$&monotonic\"
  set higher = \"$&gain\"
  set differential = \"$&adm\"

  alter @vid[acmag] = 0
  alter @vic[acmag] = 1
  ac lin 1 CACE\{f_gain\} CACE\{f_gain\}
  let cm_to_cm = db($differential / mag((v(outp) + v(outn)) / 2))
  let cm_to_cm_min = (cm_to_cm lt $cm_to_cm_min) * cm_to_cm + (cm_to_cm ge $cm_to_cm_min) * $cm_to_cm_min
  set cm_to_cm_min = \"$&cm_to_cm_min\"

  alter @vic[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 1 CACE\{f_gain\} CACE\{f_gain\}
  let supply_to_cm = db($differential / mag((v(outp) + v(outn)) / 2))
  let supply_to_cm_min = (supply_to_cm lt $supply_to_cm_min) * supply_to_cm + (supply_to_cm ge $supply_to_cm_min) * $supply_to_cm_min
  set supply_to_cm_min = \"$&supply_to_cm_min\"
  alter @vdd[acmag] = 0
end

echo $gain_max $gain_min $monotonic $bandwidth $idd_max $cm_to_cm_min $supply_to_cm_min $vocm_max > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
.end"}
