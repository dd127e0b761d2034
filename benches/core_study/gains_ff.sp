* pga_core gain at 2 MHz of every code and bandwidth of code 7, ff, 0 C, 1.2 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 0
.param vsup=1.2
.include standins.inc

.control
set num_threads=1
let vs = 1.2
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

* BANDWIDTH OF CODE 7
alter vrs dc = vs
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
ac dec 50 1e4 1e8
let g = db(v(outp) - v(outn))
meas ac peak_db max g
let edge = peak_db - 3
meas ac bw_hz when g = edge fall=last
let bw_mhz = bw_hz / 1e6
echo code 7 bandwidth_mhz $&bw_mhz
.endc
.end
