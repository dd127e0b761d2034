* mc: every code's gain, output common mode and rejection of common-mode and supply inputs at 2 MHz in one mismatch sample

* Skip the direct Newton attempt (noopiter), because nearly every operating point of this deck needs
* gmin stepping, and after a failed attempt the dynamic stepping can overflow in a resistor body. Keep
* the operating point of each AC run (keepopinfo) to read the output common mode from it without an op
* of its own.
.option noopiter keepopinfo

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

* EVERY CODE: GAIN AT 2 MHZ AND OUTPUT COMMON MODE, THEN DIFFERENTIAL OUTPUT FROM COMMON-MODE AND SUPPLY INPUTS
* The rows of the last two (cmrr, psrr) are judged at tt, the one corner at 27 C, so the deck runs them
* only at 27 C; pinsize.figures fails a run at 27 C that lacks them.
foreach code 7 6 5 4 3 2 1 0
  let high = $code ge 4
  let pairs = high * (7 - $code) + (1 - high) * (3 - $code)
  alter vrs dc = high * $supply
  alter vb0 dc = (pairs gt 0) * $supply
  alter vb1 dc = (pairs gt 1) * $supply
  alter vb2 dc = (pairs gt 2) * $supply

  alter @vid[acmag] = 1
  ac lin 1 2e6 2e6
  let gain = db(mag(v(outp) - v(outn)))
  echo gain_db_code$code = $&gain
  setplot previous
  let vocm = 1e3 * ((v(outp) + v(outn)) / 2 - $supply / 2)
  echo vocm_mv_code$code = $&vocm
  alter @vid[acmag] = 0

  let typical_temp = abs(@cop[temp] - 27) lt 0.5
  if typical_temp
    alter @vic[acmag] = 1
    ac lin 1 2e6 2e6
    let cm_gain = db(mag(v(outp) - v(outn)))
    echo cm_to_dm_db_code$code = $&cm_gain

    alter @vic[acmag] = 0
    alter @vdd[acmag] = 1
    ac lin 1 2e6 2e6
    let supply_gain = db(mag(v(outp) - v(outn)))
    echo supply_to_dm_db_code$code = $&supply_gain
    alter @vdd[acmag] = 0
  end
end
.endc
.end
