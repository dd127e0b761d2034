* startup: bias current and output common mode after a supply ramp from 0 V, code 7

* SUPPLY, INPUTS AT VDD/2 AND CODE 7
* The transient follows the ramp, and the operating point after it takes the DC value, the full supply.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0
einp inp 0 vdd 0 0.5
einn inn 0 vdd 0 0.5
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
ers rs 0 vdd 0 1

xdut vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref pga
cop outp 0 2p
con outn 0 2p

* RAMP FROM 0 V WITH EVERY NODE AT 0, THEN 20 US
* The slowest corner (sf_cold_low) settles 11.2 us after a 1 us ramp on the schematic, so 20 us leaves room for extraction.
.csparam ramp_s = {ramp}
.tran {ramp/100} {ramp + 20u} 0 {min(ramp/20, 0.5u)} uic

.control
set num_threads=1
run
let idd = -i(vdd)
let vocm = (v(outp) + v(outn)) / 2
let t_end = time[length(time) - 1]

* OPERATING POINT AT FULL SUPPLY
op
let idd_op = -i(vdd)
let vocm_op = (v(outp) + v(outn)) / 2
setplot tran1

* SETTLED: SUPPLY CURRENT WITHIN 1 %, OUTPUT COMMON MODE WITHIN 1 MV
* The trapezoidal method leaves i(vdd) alternating by up to 0.5 % from step to step after the ramp,
* so the current is averaged over the last 2 us and the settling time uses the mean of adjacent steps.
let tail = time ge (t_end - 2u)
let idd_end = mean(idd * tail) / mean(tail)
let vocm_end = vocm[length(vocm) - 1]
let idd_dev_pct = 100 * (idd_end / op1.idd_op - 1)
let vocm_dev_mv = 1e3 * (vocm_end - op1.vocm_op)
let settled = (abs(idd_dev_pct) lt 1) * (abs(vocm_dev_mv) lt 1)

* SETTLING TIME AFTER THE RAMP, 0 WHEN SETTLED BY ITS END
let last = length(time) - 1
let idd_pair = (idd[1,last] + idd[0,last - 1]) / 2
let outside = (abs(idd_pair / op1.idd_op - 1) gt 0.01) + (abs(vocm[1,last] - op1.vocm_op) gt 1e-3)
let t_out = vecmax(time[1,last] * (outside gt 0))
let settle_us = 1e6 * abs((t_out - ramp_s) * (t_out gt ramp_s))
print settled settle_us idd_dev_pct vocm_dev_mv
.endc
.end
