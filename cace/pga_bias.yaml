#--------------------------------------------------------------
# CACE datasheet of pga_bias, the neighbour block of the PGA
#--------------------------------------------------------------
# Format: CACE 2.x YAML datasheet, cace_format 5.2. The conventions are those written at the
# head of cace/pga.yaml: a row is a named result under `spec`, `figure` is pinsize's key (CACE
# does not read it), a stretch row has `fail: false` on its limits, and the 21 sign-off corners
# are the typical point of default_conditions plus the 20-point sweep &signoff_corners.
#
# Its one row, bias_current, is locked in signoff/pga.limits.toml with cell = "pga_bias", min 9.5,
# max 10.5 and stretch = true (10 uA within 0.5 uA at every corner), so both limits have fail: false.
#
# The template benches/tb_bias.sch follows the sign-off bench benches/bias (doc/cace_runs.rst). CACE
# compares in SI units: the template writes the current in A.

name: pga_bias
description: Bias of the PGA, 10 uA bias current reference, VDD/2 reference, CMFB OTA and input bias replica
PDK: sky130A

cace_format: 5.2

authorship:
  designer: pinsize project
  creation_date: "2026-12-23"
  license: Apache 2.0

paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace/pga_bias/netlist
  runs: build/cace/pga_bias/runs
  documentation: build/cace/pga_bias/doc
  templates: benches

pins:
  vbp:
    description: Gate line of the pMOS current sources (M2 of pga_gm, M12 of pga_core)
    type: signal
    direction: output
  vbi:
    description: Gate bias of the input pair, from the input bias replica
    type: signal
    direction: output
  vfb:
    description: CMFB OTA output, gate line of the trim sinks M14 of pga_core
    type: signal
    direction: output
  ct:
    description: Centre tap of the load array, the sensed output common mode, into the CMFB OTA
    type: signal
    direction: input
  vcm_ref:
    description: VDD/2 reference out, for the channel filter
    type: signal
    direction: output
  vdd:
    description: Supply, 1.2 V nominal, 1.08 V minimum
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.2
  vss:
    description: Ground and substrate
    type: ground
    direction: inout

default_conditions:
  vdd:
    display: Vdd
    description: Supply voltage, 1.2 V nominal, 1.08 V minimum
    unit: V
    minimum: 1.08
    typical: 1.2
  temperature:
    display: Temp
    description: Ambient temperature, 0 to 85 C
    unit: °C
    minimum: 0
    typical: 27
    maximum: 85
  corner:
    display: Corner
    description: MOS model corner; the sign-off sweeps tt ss ff sf fs
    typical: tt

parameters:
  bias:
    display: Bias current
    description: The 10 uA bias current over the corners (template benches/tb_bias.sch, sign-off bench benches/bias)
    spec:
      bias_current:
        display: Bias current
        description: 10 uA bias current within 0.5 uA at every corner, so that its spread over corners stays under 10 % (stretch)
        figure: bias.ibias_ua
        unit: uA
        minimum:
          value: 9.5
          fail: false
        typical:
          value: any
          fail: false
        maximum:
          value: 10.5
          fail: false
    tool:
      ngspice:
        template: tb_bias.sch
        format: ascii
        suffix: .data
        variables: [bias_current, null]
    conditions: &signoff_corners
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      vdd:
        minimum: 1.08
        typical: 1.2
      temperature:
        minimum: 0
        maximum: 85
