v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench mc, its whole netlist in the code block below} 0 -80 0 0 0.6 0.6 {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="* mc: pass of one mismatch sample, every code's gain at 2 MHz and the output common mode, for CACE
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}_mm
.include CACE\{root\}/design/pga_gm/pga_gm.spice
.include CACE\{root\}/design/pga_core/pga_core.spice
.include CACE\{root\}/design/pga_bias/pga_bias.spice
.include CACE\{root\}/design/pga/pga.spice
.option seed=CACE\{iterations\}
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

* Typical gain in dB of codes 0 to 7, copied from doc/pga_gain_table.csv; copy it again after make gain-table
compose typical values 2.01 4.51 7.00 9.52 12.14 14.64 17.12 19.64

op
let vs = v(vdd)
set supply = \"$&vs\"

* EVERY CODE: OUTPUT COMMON MODE, THEN GAIN AT 2 MHZ
set gain_error = 0
set vocm_error = 0
foreach code 7 6 5 4 3 2 1 0
  let high = $code ge 4
  let pairs = high * (7 - $code) + (1 - high) * (3 - $code)
  alter vrs dc = high * $supply
  alter vb0 dc = (pairs gt 0) * $supply
  alter vb1 dc = (pairs gt 1) * $supply
  alter vb2 dc = (pairs gt 2) * $supply
  op
  let vocm = abs((v(outp) + v(outn)) / 2 - $supply / 2)
  let vocm_error = (vocm gt $vocm_error) * vocm + (vocm le $vocm_error) * $vocm_error
  set vocm_error = \"$&vocm_error\"
  ac lin 1 CACE\{f_gain\} CACE\{f_gain\}
  let error = abs(db(mag(v(outp) - v(outn))) - typical[$code])
  let gain_error = (error gt $gain_error) * error + (error le $gain_error) * $gain_error
  set gain_error = \"$&gain_error\"
end

let pass = ($gain_error le CACE\{gain_window\}) * ($vocm_error le CACE\{cm_window\})
echo $&pass > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
echo gain error $gain_error dB and common-mode error $vocm_error V
.endc
.end"}
