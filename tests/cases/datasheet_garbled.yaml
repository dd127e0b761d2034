# A datasheet cut off mid-way through a write: the flow mapping of the conditions is never closed.
name: pga
description: Programmable-gain amplifier
PDK: sky130A
cace_format: 5.2
paths:
  root: ..
parameters:
  amp:
    spec:
      gain_max:
        figure: amp.gain_max_db
        unit: dB
        minimum:
          value: 18
    tool:
      ngspice:
        template: amp/tb_amp.sch
        variables: [gain_max
    conditions: {corner: {enumerate: [tt, ss
