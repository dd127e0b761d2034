v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench loop, its whole netlist in the code block below} 0 -80 0 0 0.6 0.6 {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="* loop: CMFB phase margin of pga by a loop probe at the gates of the trim sinks, worst code, for CACE
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{root\}/design/pga_gm/pga_gm.spice
.include CACE\{root\}/design/pga_core/pga_core.spice
.include CACE\{root\}/design/pga_bias/pga_bias.spice
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}

* SUPPLY, INPUTS, CODE AND LOAD
vdd vdd 0 \{vdd\}
vss vss 0 0
vinp inp 0 \{vdd/2\}
vinn inn 0 \{vdd/2\}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vrs rs 0 \{vdd\}
cop outp 0 CACE\{cl\}
con outn 0 CACE\{cl\}

* PGA WITH THE PROBE IN VFB
* The two instances of design/pga/pga.spice, with vfb of pga_core moved to vfb_gate: in pga_core
* vfb drives only the trim sinks M14P and M14N, and MN5 stays on the OTA side in pga_bias.
* Keep these lines in step with pga.spice.
xcore inp inn outp outn b3 b2 b1 b0 rs vbp vbi vfb_gate ct vdd vss pga_core
xbias vbp vbi vfb ct vcm_ref vdd vss pga_bias
vprobe vfb_gate vfb dc 0 ac 0
iprobe 0 vfb dc 0 ac 0

.control
set num_threads=1
op
let vs = v(vdd)
set supply = \"$&vs\"

* EVERY CODE: VOLTAGE AND CURRENT INJECTION, THEN THE LEAST MARGIN OVER THE UNITY CROSSINGS
set margin = 1e3
set broken = 0
foreach code 7 6 5 4 3 2 1 0
  let high = $code ge 4
  let pairs = high * (7 - $code) + (1 - high) * (3 - $code)
  alter vrs dc = high * $supply
  alter vb0 dc = (pairs gt 0) * $supply
  alter vb1 dc = (pairs gt 1) * $supply
  alter vb2 dc = (pairs gt 2) * $supply

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(vfb) / v(vfb_gate)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 1g
  let ti = -(1 + i(vprobe)) / i(vprobe)
  let loop_gain = (\{$voltage_plot\}.tv * ti - 1) / (\{$voltage_plot\}.tv + ti + 2)
  alter @iprobe[acmag] = 0

  let gain_db = db(loop_gain)
  let phase = 180 / pi * cph(loop_gain)
  let last = length(gain_db) - 1
  let g0 = gain_db[0, last - 1]
  let g1 = gain_db[1, last]
  let p0 = phase[0, last - 1]
  let p1 = phase[1, last]
  let down = (g0 ge 0) * (g1 lt 0)
  let share = g0 / (g0 - g1 + 1 - down)
  let crossing_margin = 180 + p0 + share * (p1 - p0)
  let least = vecmin(down * crossing_margin + (1 - down) * 1e3)
  let fault = (vecmax(down) eq 0) + (abs(phase[0]) gt 45)
  echo code $code margin $&least deg
  let margin = (least lt $margin) * least + (least ge $margin) * $margin
  let broken = $broken + fault
  set margin = \"$&margin\"
  set broken = \"$&broken\"
end

* A loop that never crosses unity or starts far from 0 deg writes no result, so CACE reports an error
if $broken eq 0
  echo $margin > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
else
  echo loop: no unity crossing or a low-frequency phase beyond 45 deg at some code
end
.endc
.end"}
