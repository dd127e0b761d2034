#--------------------------------------------------------------
# CACE datasheet of pga, the programmable-gain amplifier
#--------------------------------------------------------------
# Format: CACE 2.x YAML datasheet, cace_format 5.2 (docs: reference_manual/datasheet_format).
#
# Every limit below is the one locked in signoff/pga.limits.toml; pinsize reads its limits from
# here only (pinsize/datasheet.py) and never writes one. tests/test_datasheet.py holds this file
# to the lock in both directions. Change a limit in the lock first, never here alone.
#
# How the lock is written in CACE's terms:
# - A row of the specification is one named result under `spec`; its name is the row's name and
#   the column the bench writes. Rows measured by one bench share that bench's parameter.
# - `figure` in a result is pinsize's name of the figure (signoff's BENCH.NAME). It is pinsize's
#   key, not CACE's: CACE does not read it.
# - min is `minimum: {value: X}`, max is `maximum: {value: X}`; CACE fails the parameter when the
#   worst value over its runs is past it.
# - A stretch row (printed, gates nothing) has `fail: false` on each of its limits: CACE reports
#   it against the limit without failing on it.
# - The 21 sign-off corners are the typical point of default_conditions (tt, 1.2 V, 27 C: corner
#   "tt") and the 20 points of the sweep anchored as &signoff_corners (5 models x 1.08/1.2 V x
#   0/85 C: corners PROCESS_cold|hot_low|nom). CACE runs a parameter over the product of its
#   conditions only, so a CACE run covers the 20 swept corners and not the typical point.
# - The Monte Carlo row runs `iterations` 1..40 (40 samples) collated by `collate: iterations`,
#   and its minimum is taken with `calculation: average`: the mean of the 0/1 pass figure.
#
# The templates named by `template` are xschem schematics directly under paths.templates =
# benches/ (CACE 2.13 substitutes only .sch templates, and not in subfolders); each follows a
# sign-off bench of benches/ (doc/cace_runs.rst). dist and startup have no template yet.
# CACE reads a limit in its unit and compares it with the bench's value in SI units
# (4 MHz as 4e6 Hz, 150 uA as 1.5e-4 A, 40 nV/rtHz as 4e-8); dB, deg, um2 and plain numbers stay
# as written. A CACE template writes SI values, while the signoff deck prints the figure's unit.

name: pga
description: Programmable-gain amplifier between the channel filter and the ADC of a 2 MHz low-IF receiver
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
  netlist: build/cace/pga/netlist
  runs: build/cace/pga/runs
  documentation: build/cace/pga/doc
  templates: benches

pins:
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
  inp:
    description: Positive input, differential input from the channel filter
    type: signal
    direction: input
  inn:
    description: Negative input, differential input from the channel filter
    type: signal
    direction: input
  outp:
    description: Positive output, differential output to the ADC, 2 pF to ground
    type: signal
    direction: output
  outn:
    description: Negative output, differential output to the ADC, 2 pF to ground
    type: signal
    direction: output
  b3:
    description: Load word, bit 3 (MSB), CMOS levels
    type: digital
    direction: input
    Vmin: vss
    Vmax: vdd
  b2:
    description: Load word, bit 2, CMOS levels
    type: digital
    direction: input
    Vmin: vss
    Vmax: vdd
  b1:
    description: Load word, bit 1, CMOS levels
    type: digital
    direction: input
    Vmin: vss
    Vmax: vdd
  b0:
    description: Load word, bit 0 (LSB), CMOS levels
    type: digital
    direction: input
    Vmin: vss
    Vmax: vdd
  rs:
    description: Degeneration bit, 1 for the high-gain half of the code table, CMOS levels
    type: digital
    direction: input
    Vmin: vss
    Vmax: vdd
  vcm_ref:
    description: VDD/2 reference out, for the channel filter
    type: signal
    direction: output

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
  cl:
    display: CLoad
    description: Load capacitance from each output to ground
    unit: pF
    typical: 2
  f_band:
    display: Band
    description: Signal band
    unit: MHz
    minimum: 1.5
    maximum: 2.5
  f_gain:
    display: fgain
    description: Frequency at which gain, noise, CMRR and PSRR are measured
    unit: MHz
    typical: 2
  vout_pk:
    display: Vout
    description: Output level of the THD row, peak differential, a 2 MHz tone
    unit: V
    typical: 0.15
  gain_window:
    display: Gain window
    description: Largest distance of a code's gain at 2 MHz from its typical gain in a Monte Carlo sample that passes
    unit: dB
    typical: 1
  cm_window:
    display: CM window
    description: Largest distance of the output common mode from VDD/2 in a Monte Carlo sample that passes
    unit: mV
    typical: 50

parameters:
  amp:
    display: Amplifier
    description: Gain of every code, bandwidth, supply current and output common mode of the whole PGA (template benches/tb_amp.sch, sign-off bench benches/amp)
    spec:
      gain_max:
        display: Gain, highest code
        description: gain of the highest-gain code at 2 MHz
        figure: amp.gain_max_db
        unit: dB
        minimum:
          value: 18
      gain_min:
        display: Gain, lowest code
        description: gain of the lowest-gain code at 2 MHz
        figure: amp.gain_min_db
        unit: dB
        maximum:
          value: 4
      monotonic:
        display: Monotonic
        description: 1 when each code's gain at 2 MHz is above the gain of the next lower code
        figure: amp.monotonic
        minimum:
          value: 1
      bandwidth:
        display: Bandwidth
        description: -3 dB bandwidth at the highest-gain code
        figure: amp.bw_mhz
        unit: MHz
        minimum:
          value: 4
      supply_current:
        display: Supply current
        description: total supply current, worst code
        figure: amp.idd_ua
        unit: uA
        maximum:
          value: 150
      output_cm:
        display: Output common mode
        description: distance of the output common mode from VDD/2, worst code
        figure: amp.vocm_err_mv
        unit: mV
        maximum:
          value: 50
    tool:
      ngspice:
        template: tb_amp.sch
        format: ascii
        suffix: .data
        variables: [gain_max, gain_min, monotonic, bandwidth, supply_current, cm_to_cm, supply_to_cm, output_cm]
    conditions: &signoff_corners
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      vdd:
        minimum: 1.08
        typical: 1.2
      temperature:
        minimum: 0
        maximum: 85

  noise:
    display: Noise
    description: Input-referred noise at 2 MHz at the highest-gain code (template benches/tb_noise.sch, sign-off bench benches/noise)
    spec:
      noise:
        display: Input noise
        description: input-referred noise at 2 MHz, highest-gain code
        figure: noise.irn_nv
        unit: nV/rtHz
        maximum:
          value: 40
    tool:
      ngspice:
        template: tb_noise.sch
        format: ascii
        suffix: .data
        variables: [noise]
    conditions: *signoff_corners

  dist:
    display: Output level
    description: THD of codes 7, 4 and 0 at 0.15 V peak differential output, 2 MHz (sign-off bench benches/dist; no CACE template yet)
    spec:
      output_thd:
        display: THD
        description: THD of a 2 MHz tone at 0.15 V peak differential output, worst of codes 7, 4 and 0
        figure: dist.thd_pct
        unit: "%"
        maximum:
          value: 1
    tool:
      ngspice:
        # no template yet: make cace skips this parameter
        template: dist/tb_dist.sch
        format: ascii
        suffix: .data
        variables: [output_thd]
    conditions: *signoff_corners

  startup:
    display: Start-up
    description: Bias current and output common mode after a supply ramp from 0 V (sign-off bench benches/startup; no CACE template yet)
    spec:
      startup:
        display: Settled
        description: 1 when the bias current and the output common mode reach their operating point after a supply ramp from 0 V, every node starting at 0
        figure: startup.settled
        minimum:
          value: 1
    tool:
      ngspice:
        # no template yet: make cace skips this parameter
        template: startup/tb_startup.sch
        format: ascii
        suffix: .data
        variables: [startup]
    conditions:
      <<: *signoff_corners
      ramp:
        display: Ramp
        description: Rise time of the supply from 0 V
        enumerate: [1u, 1m]

  bias:
    display: vcm_ref
    description: vcm_ref of the whole PGA with 100 nA drawn from and pushed into it (template benches/tb_bias.sch, sign-off bench benches/bias)
    spec:
      vcm_ref:
        display: vcm_ref error
        description: distance of vcm_ref from VDD/2 with a DC load of 100 nA either way
        figure: bias.vcm_ref_err_mv
        unit: mV
        maximum:
          value: 20
    tool:
      ngspice:
        template: tb_bias.sch
        format: ascii
        suffix: .data
        variables: [null, vcm_ref]
    conditions: *signoff_corners

  loop:
    display: CMFB loop
    description: Phase margin of the output common-mode feedback loop (template benches/tb_loop.sch, sign-off bench benches/loop)
    spec:
      cmfb_phase_margin:
        display: CMFB phase margin
        description: CMFB loop phase margin, measured by a loop probe
        figure: loop.pm_deg
        unit: deg
        minimum:
          value: 45
    tool:
      ngspice:
        template: tb_loop.sch
        format: ascii
        suffix: .data
        variables: [cmfb_phase_margin]
    conditions: *signoff_corners

  mc:
    display: Monte Carlo yield
    description: Mismatch Monte Carlo at 1.08 V, 40 samples, for the yield at tt and at ss and fs at 85 C, and for CMRR and PSRR at tt (template benches/tb_mc.sch, sign-off bench benches/mc)
    spec:
      mc_yield:
        display: Yield
        description: share of samples with every code within 1 dB of its typical gain at the same corner and output common mode within 50 mV of VDD/2
        figure: mc.pass
        # judged at tt, 27 C, and at ss and fs, 85 C, all at 1.08 V; CACE runs tt only
        corners: [tt, ss_hot_low, fs_hot_low]
        minimum:
          value: 0.95
          calculation: average
      cmrr:
        display: CMRR
        description: differential gain over common-mode-to-differential gain at 2 MHz, worst code, in every sample (stretch)
        figure: mc.cmrr_db
        unit: dB
        minimum:
          value: 40
          fail: false
      psrr:
        display: PSRR
        description: differential gain over supply-to-differential gain at 2 MHz, worst code, in every sample (stretch)
        figure: mc.psrr_db
        unit: dB
        minimum:
          value: 40
          fail: false
    tool:
      ngspice:
        # tb_mc.sch turns on mismatch itself
        template: tb_mc.sch
        collate: iterations
        format: ascii
        suffix: .data
        variables: [mc_yield, cmrr, psrr]
    # CACE runs the template at tt, 27 C, 1.08 V
    conditions:
      corner:
        typical: tt
      vdd:
        typical: 1.08
      temperature:
        typical: 27
      iterations:
        display: Sample
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  layout_area:
    display: Area
    description: Area of the whole PGA layout
    spec:
      area:
        display: Area
        description: area of the whole PGA (stretch)
        figure: pga.area_um2
        unit: um2
        maximum:
          value: 20000
          fail: false
    tool:
      magic_area
