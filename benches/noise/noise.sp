* noise: input-referred noise density at 2 MHz, code 7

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
noise v(outp, outn) vid lin 1 2e6 2e6
setplot noise1
let irn_nv = 1e9 * inoise_spectrum
let onoise_nv = 1e9 * onoise_spectrum
let gain_db = db(onoise_spectrum / inoise_spectrum)
print irn_nv onoise_nv gain_db
.endc
.end
