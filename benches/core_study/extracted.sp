* pga with pga_core @VIEW@: gain of every code at 2 MHz and 500 kHz, code-7 bandwidth, @CORNER@, @TEMP@ C, @VDD@ V
.lib @LIB@ @CORNER@
.temp @TEMP@
.param vdd=@VDD@
.include @CORE@
.include @ROOT@/design/pga_bias/pga_bias.spice
.include @ROOT@/design/pga/pga.spice

* SUPPLY, INPUTS AND CODE
vdd vdd 0 {vdd}
vss vss 0 0
vic cm 0 {vdd/2}
vid id 0 dc 0 ac 1
einp inp cm id 0 0.5
einn inn cm id 0 -0.5
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vrs rs 0 {vdd}

xdut vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref pga
cop outp 0 2p
con outn 0 2p

.control
set num_threads=1
op
let vs = v(vdd)
set supply = "$&vs"

* BANDWIDTH OF CODE 7
ac dec 50 1e4 1e8
let g = db(v(outp) - v(outn))
meas ac peak_db max g
let edge = peak_db - 3
meas ac bw_hz when g = edge fall=last
let bw_mhz = bw_hz / 1e6
print bw_mhz

* EVERY CODE AT 2 MHZ AND 500 KHZ
foreach code 7 6 5 4 3 2 1 0
  let high = $code ge 4
  let pairs = high * (7 - $code) + (1 - high) * (3 - $code)
  alter vrs dc = high * $supply
  alter vb0 dc = (pairs gt 0) * $supply
  alter vb1 dc = (pairs gt 1) * $supply
  alter vb2 dc = (pairs gt 2) * $supply
  ac lin 1 2e6 2e6
  let gain = db(mag(v(outp) - v(outn)))
  echo gain_db_code$code = $&gain
  ac lin 1 5e5 5e5
  let gain = db(mag(v(outp) - v(outn)))
  echo low_db_code$code = $&gain
end
.endc
.end
