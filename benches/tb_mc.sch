v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE testbench mc, its whole netlist in the code block below} 0 -80 0 0 0.6 0.6 {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="* mc: pass, CMRR and PSRR of one mismatch sample from every code's gain, output common mode and rejection at 2 MHz, for CACE
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}_mm
.include CACE\{root\}/design/pga_gm/pga_gm.spice
.include CACE\{root\}/design/pga_core/pga_core.spice
.include CACE\{root\}/design/pga_bias/pga_bias.spice
.include CACE\{root\}/design/pga/pga.spice
.option seed=CACE\{iterations\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}

* As in benches/mc/mc.sp: gmin stepping first, and the output common mode read from each AC run's operating point
.option noopiter keepopinfo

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

* Typical gain in dB of codes 0 to 7, copied from doc/pga_gain_table.csv; copy it again after make gain-table
compose typical values 2.42 4.92 7.44 9.92 12.46 14.95 17.47 19.95

op
let vs = v(vdd)
set supply = \"$&vs\"

* EVERY CODE: GAIN AND OUTPUT COMMON MODE, THEN DIFFERENTIAL OUTPUT FROM COMMON-MODE AND SUPPLY INPUTS
set gain_error = 0
set vocm_error = 0
set cmrr_min = 1e3
set psrr_min = 1e3
foreach code 7 6 5 4 3 2 1 0
  let high = $code ge 4
  let pairs = high * (7 - $code) + (1 - high) * (3 - $code)
  alter vrs dc = high * $supply
  alter vb0 dc = (pairs gt 0) * $supply
  alter vb1 dc = (pairs gt 1) * $supply
  alter vb2 dc = (pairs gt 2) * $supply

  alter @vid[acmag] = 1
  ac lin 1 CACE\{f_gain\} CACE\{f_gain\}
  let gain = db(mag(v(outp) - v(outn)))
  let error = abs(gain - typical[$code])
  let gain_error = (error gt $gain_error) * error + (error le $gain_error) * $gain_error
  set gain_error = \"$&gain_error\"
  set gain = \"$&gain\"
  setplot previous
  let vocm = abs((v(outp) + v(outn)) / 2 - $supply / 2)
  let vocm_error = (vocm gt $vocm_error) * vocm + (vocm le $vocm_error) * $vocm_error
  set vocm_error = \"$&vocm_error\"

  alter @vid[acmag] = 0
  alter @vic[acmag] = 1
  ac lin 1 CACE\{f_gain\} CACE\{f_gain\}
  let cmrr = $gain - db(mag(v(outp) - v(outn)))
  let cmrr_min = (cmrr lt $cmrr_min) * cmrr + (cmrr ge $cmrr_min) * $cmrr_min
  set cmrr_min = \"$&cmrr_min\"

  alter @vic[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 1 CACE\{f_gain\} CACE\{f_gain\}
  let psrr = $gain - db(mag(v(outp) - v(outn)))
  let psrr_min = (psrr lt $psrr_min) * psrr + (psrr ge $psrr_min) * $psrr_min
  set psrr_min = \"$&psrr_min\"
  alter @vdd[acmag] = 0
end

let pass = ($gain_error le CACE\{gain_window\}) * ($vocm_error le CACE\{cm_window\})
echo $&pass $cmrr_min $psrr_min > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
echo gain error $gain_error dB and common-mode error $vocm_error V
.endc
.end"}
