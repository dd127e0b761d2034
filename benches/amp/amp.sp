* amp: gain of every code at 2 MHz, code-7 bandwidth, supply current, output common mode and its response to common-mode and supply inputs

* SUPPLY, INPUTS AND CODE
vdd vdd 0 dc {vdd} ac 0
vss vss 0 0
vic cm 0 dc {vdd/2} ac 0
vid id 0 dc 0 ac 0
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
* the supply from the source itself, without an operating point of its own
let vs = @vdd[dc]
set supply = "$&vs"

* BANDWIDTH OF CODE 7, THE STARTING CODE
alter @vid[acmag] = 1
ac dec 50 1e4 1e8
let g = db(v(outp) - v(outn))
meas ac peak_db max g
let edge = peak_db - 3
meas ac bw_hz when g = edge fall=last
let bw_mhz = bw_hz / 1e6
print bw_mhz

* EVERY CODE: OPERATING POINT, DIFFERENTIAL GAIN AT 2 MHZ, THEN THE OUTPUT COMMON MODE'S RESPONSE TO COMMON-MODE AND SUPPLY INPUTS
foreach code 7 6 5 4 3 2 1 0
  let high = $code ge 4
  let pairs = high * (7 - $code) + (1 - high) * (3 - $code)
  alter vrs dc = high * $supply
  alter vb0 dc = (pairs gt 0) * $supply
  alter vb1 dc = (pairs gt 1) * $supply
  alter vb2 dc = (pairs gt 2) * $supply
  op
  let idd = -1e6 * i(vdd)
  let vocm = 1e3 * ((v(outp) + v(outn)) / 2 - $supply / 2)
  echo idd_ua_code$code = $&idd
  echo vocm_mv_code$code = $&vocm

  alter @vid[acmag] = 1
  alter @vic[acmag] = 0
  alter @vdd[acmag] = 0
  ac lin 1 2e6 2e6
  let adm = mag(v(outp) - v(outn))
  let gain = db(adm)
  echo gain_db_code$code = $&gain
  set differential = "$&adm"

  alter @vid[acmag] = 0
  alter @vic[acmag] = 1
  ac lin 1 2e6 2e6
  let acm = mag((v(outp) + v(outn)) / 2)
  let cm_to_cm = db($differential / acm)
  echo cm_to_cm_db_code$code = $&cm_to_cm

  alter @vic[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 1 2e6 2e6
  let asup = mag((v(outp) + v(outn)) / 2)
  let supply_to_cm = db($differential / asup)
  echo supply_to_cm_db_code$code = $&supply_to_cm
  alter @vdd[acmag] = 0
end
.endc
.end
