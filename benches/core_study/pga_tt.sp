* Whole pga with its bias block, gain at 2 MHz of every code and output common mode, tt, 27 C, 1.2 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.2
.include ../../design/pga_gm/pga_gm.spice
.include ../../design/pga_core/pga_core.spice
.include ../../design/pga_bias/pga_bias.spice
.include ../../design/pga/pga.spice

* SUPPLY
vdd vdd 0 {vsup}
vss vss 0 0

* DIFFERENTIAL INPUT AT VDD/2
vcm cm 0 {vsup/2}
vid id 0 dc 0 ac 1
einp inp cm id 0 0.5
einn inn cm id 0 -0.5

* CODE BITS, SET FROM THE CONTROL BLOCK
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vrs rs 0 {vsup}

xpga vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref pga
cop outp 0 2p
con outn 0 2p

.control
set num_threads=1
let vs = 1.2
op
let idd_ua = -1e6 * i(vdd)
let cm_mv = 1e3 * (v(outp) + v(outn)) / 2
let vcm_ref_mv = 1e3 * v(vcm_ref)
print idd_ua cm_mv vcm_ref_mv v(xpga.vbp) v(xpga.vbi) v(xpga.vfb) v(xpga.ct)
foreach code 7 6 5 4 3 2 1 0 8
  let rsv = ($code ge 4) * ($code le 7)
  let on = rsv * (7 - $code) + (1 - rsv) * (3 - $code)
  if $code eq 8
    let on = 4
  end
  echo code $code rs $&rsv pairs_on $&on
  alter vrs dc = rsv * vs
  alter vb0 dc = (on gt 0) * vs
  alter vb1 dc = (on gt 1) * vs
  alter vb2 dc = (on gt 2) * vs
  alter vb3 dc = (on gt 3) * vs
  op
  let cm = (v(outp) + v(outn)) / 2
  echo code $code output_cm_v $&cm
  ac lin 1 2e6 2e6
  let g = db(v(outp) - v(outn))
  echo code $code gain_db $&g
end
.endc
.end
