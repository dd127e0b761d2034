* dist: THD of codes 7, 4 and 0 at the output level of the THD row, 2 MHz

* The level is only the aim here. The post reads vout_pk from cace/pga.yaml and fails a code
* whose fundamental is more than 2 % away from it.
.param vout_pk=0.15 fsig=2e6
.csparam target={vout_pk}
.csparam fsig={fsig}
.csparam supply={vdd}

* SUPPLY, INPUTS AND CODE
vdd vdd 0 {vdd}
vss vss 0 0
vic cm 0 {vdd/2}
vid id 0 dc 0 ac 1 sin(0 0 {fsig})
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
set wr_singlescale
set wr_vecnames

* WINDOWS, IN PERIODS OF THE TONE
let period = 1 / fsig
let grid = period / 200
let step_start = 1 * period
let step_stop = 2 * period
let final_start = 2 * period
let final_stop = 4 * period
set grid = "$&grid"
set step_start = "$&step_start"
set step_stop = "$&step_stop"
set final_start = "$&final_start"
set final_stop = "$&final_stop"
let coarse = 2 * grid
set coarse = "$&coarse"

* The sine starts at the phase where the input coupling (2 pF into 800 kOhm) is already in its
* steady state, so its 1.6 us time constant needs no settling. The common-mode loop settles
* within the two periods before each analysed window.
let phase = -180 / pi * atan(1 / (2 * pi * fsig * 2e-12 * 800e3))
set frequency = "$&fsig"
set phase = "$&phase"
set supply = "$&supply"

foreach code 7 4 0
  let high = $code ge 4
  let pairs = high * (7 - $code) + (1 - high) * (3 - $code)
  alter vrs dc = high * $supply
  alter vb0 dc = (pairs gt 0) * $supply
  alter vb1 dc = (pairs gt 1) * $supply
  alter vb2 dc = (pairs gt 2) * $supply

  * FIRST INPUT FROM THE SMALL-SIGNAL GAIN
  ac lin 1 $frequency $frequency
  let amplitude = target / mag(v(outp) - v(outn))
  set amplitude = "$&amplitude"
  echo code $code: small-signal input $amplitude V

  * TWO RESCALING STEPS FROM THE FUNDAMENTAL OF SHORT TRANSIENTS
  foreach rescale 1 2
    alter @vid[sin] = [ 0 $amplitude $frequency 0 0 $phase ]
    tran $grid $step_stop $step_start $coarse
    linearize
    let last = length(time) - 2
    let vd = v(outp)[0, last] - v(outn)[0, last]
    let phi = 2 * pi * fsig * time[0, last]
    let fundamental = 2 * sqrt(mean(vd * cos(phi))^2 + mean(vd * sin(phi))^2)
    let amplitude = $amplitude * target / fundamental
    echo code $code: step $rescale fundamental $&fundamental V, next input $&amplitude V
    set amplitude = "$&amplitude"
    destroy all
  end

  * ANALYSED TRANSIENT
  alter @vid[sin] = [ 0 $amplitude $frequency 0 0 $phase ]
  tran $grid $final_stop $final_start $grid
  linearize
  let vd = v(outp) - v(outn)
  wrdata dist_code{$code}.txt vd
  destroy all
end
.endc
.end
