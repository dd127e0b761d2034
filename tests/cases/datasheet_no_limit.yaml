# A CACE datasheet whose binding row gain_max has neither a minimum nor a maximum: only a typical
# that is reported (value any). pinsize must refuse it, naming the file and the row.
name: pga
description: Programmable-gain amplifier, with a row that lost its limit
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  templates: benches

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
  vss:
    description: Ground
    type: ground
    direction: inout

default_conditions:
  vdd:
    unit: V
    minimum: 1.08
    typical: 1.2
  temperature:
    unit: °C
    minimum: 0
    typical: 27
    maximum: 85
  corner:
    typical: tt

parameters:
  amp:
    spec:
      gain_max:
        description: gain of the highest-gain code at 2 MHz
        figure: amp.gain_max_db
        unit: dB
        typical:
          value: any
      gain_min:
        description: gain of the lowest-gain code at 2 MHz
        figure: amp.gain_min_db
        unit: dB
        maximum:
          value: 4
    tool:
      ngspice:
        template: amp/tb_amp.sch
        format: ascii
        suffix: .data
        variables: [gain_max, gain_min]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      vdd:
        minimum: 1.08
        typical: 1.2
      temperature:
        minimum: 0
        maximum: 85
