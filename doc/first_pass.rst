First pass
==========

The first pass sizes a block from its design equations, with the gm/ID tables for the transistors and direct ngspice runs for the passive units. Its result is the starting point of the refinement.

pga
---

``pinsize size --first-pass`` (pinsize/first_pass.py) sizes pga_gm and pga_core from cace/pga.yaml. From the datasheet it takes the limits of gain_max, gain_min and bandwidth, the load (cl), the signal frequency (f_gain), the lower band edge (f_band), the output level of the THD row (vout_pk) and the 21 corners. Transistors come from the gm/ID tables. Resistor units, the coupling capacitor unit, one finger of each switch and the drain junctions that the tables leave out (capbd and cgdo of M8, M12, M14 and an off load switch) come from one direct ngspice run per corner. The load unit is read at two lengths, because its resistance and its body capacitance are linear in its length.

I1 follows the reference of pga_bias over the corners. The pass takes the branch current of the beta multiplier at each corner from the same tables, with the resistor the pga_bias pass gives it, and scales I1 by it. The source of M1, V(S), comes from the vbi replica of pga_bias: MP5A over MP5B on vbp into the diode MN4 (one finger of M1), whose source sits on RV. RV puts the replica's source at 0.18 V at tt and follows the load unit's resistance elsewhere, since both are res_high_po. V(S) is the replica's gate less the gate voltage of M1 at I1, so a lower current per finger in M1 than in MN4 lifts V(S). The rs switch is measured at sources from 0.10 to 0.40 V and read at each corner's V(S), because its on-resistance nearly doubles from 0.18 to 0.24 V at fs, 85 C, 1.08 V.

The choices the equations do not set are named constants: k = 2, two Rs units a side at rs = 1 (the fewest that the input pair's centroid takes), code 7 at 20.0 dB at tt (the top of the code table), the output pole at 1.10 times the bandwidth row at tt with the wiring of the drawn pga_core counted (doc/pga_core.rst, section First-pass terms), a 10 dB rs step and 2.5 dB load steps, the peak signal current of M8 at most 0.75 of k I1, gm/ID of 15 S/A for M6 with M6 and M8 at L = 0.5 um (doc/output_level.rst), an even finger count for each half of M1, M2, M6 and M8 (their rows are common-centroid), 5 uA a 5/1 finger on vbp, 0.5 uA a 5/1 finger on vfb, a 3 uA trim, the load switches at 5 % of their pair and the rs switch at 2.5 % of the inner units, the high-pass corner at 1/15 of the lower band edge, 0.4 dB for the coupling divider with the gate wiring, an even count of at least 4 coupling units, and 6 nV/rtHz at each gate from its bias resistor.

The equations are solved in this order, and the whole order is repeated six times because the later steps feed the earlier ones:

.. list-table::
   :header-rows: 1

   * - step
     - equation
     - result
     - hand sizing
   * - M1, M6, M8, M2
     - fingers = I1 / (current of a finger at the gm/ID choice, tt), rounded up to even; M8 = k M6; M2 = I1 / 5 uA
     - 6, 2, 4, 2 fingers (M1 at 22.5 S/A from the swing rule)
     - 4, 2, 4, 2
   * - M12, M14
     - M12 = (I(M8) at VDD/2 + 3 uA) / 5 uA, rounded up; M14 = (5 uA M12 - I(M8)) / 0.5 uA
     - 5 and 6 fingers
     - 5 and 7
   * - fixed pair
     - units = units x 10^((20.0 dB - code 7 at tt) / 20), code 7 = 2 k' a_f d abs(Z) / (Rs + 2 r_s) with its loss terms
     - 14 units
     - 15
   * - load unit
     - R = 1 / (2 pi f_p C_out - g_out) / units, f_p = 5 MHz at tt, C_out with the load, the drain junctions, the switches and the units
     - 3.435 um long
     - 3.2 um (1.015 kOhm)
   * - pairs
     - each pair's conductance for abs(Y) 2.5 dB above the setting before it, Y = G + g_out + j w C_out, less half its switch
     - 32, 25, 19, 14 units
     - 35, 27, 21, 16
   * - load switches
     - fingers = R(finger) / (5 % of the pair) at ss, 0 C, 1.08 V
     - 10, 12, 16, 22
     - 9, 12, 15, 20
   * - MSW
     - fingers = R(finger at V(S)) / (2.5 % of the inner units), worst corner
     - 6
     - 4
   * - inner Rs units
     - (Rs at rs = 0 + 2 r_s) = 10^(10/20) (Rs at rs = 1 + 2 r_s), rounded to an even count for the layout's snake of units
     - 10
     - 10
   * - I1
     - k I1 at least the peak current of vout_pk / 2 across the lowest load over 0.75, in 5 uA steps
     - 10 uA
     - 10 uA
   * - coupling capacitor
     - the larger of the divider (C1 over the input of M1 and 37 fF of gate wiring for 0.4 dB) and the bias resistor noise (C1 of at least 8 pi k T f_hp / (w v_n)^2)
     - 4 units (2.0 pF)
     - 4
   * - gate bias resistor
     - R = 1 / (2 pi f_hp C1), f_hp = 1.5 MHz / 15
     - 8 units (800 kOhm)
     - 8

After the coupling capacitor, each round applies the swing rule of doc/output_level.rst. It takes codes 0 and 4 at the output level of the THD row at every corner and steps M1's gm/ID up from 21.5 S/A, 1 S/A at a time, while M6 keeps under 20 mV of vds minus vdsat at its signal peak.

The pass then refuses a sizing that leaves a device of the signal path under 50 mV of saturation margin at ss, 0 C, 1.08 V, any device of the signal path under 20 mV at the signal peaks of codes 0 and 4 at any corner, an M14 under 1 uA at any corner, code 7 under the gain_max row or code 0 over the gain_min row at any corner, or codes out of order. It writes build/pga/sizing.toml, with the figures it found in [origin], and build/pga/first_pass.csv, the gain of every code, the output pole, the trim and the loss terms at every corner.

Against ngspice
~~~~~~~~~~~~~~~

An AC run of the whole pga schematic (pga_core with the first-pass pga_bias, 2 pF on each output, deck ``ac_deck`` of tests/test_first_pass.py) against build/pga/first_pass.csv, both on the sizing of commit cb59ef4. tests/test_first_pass.py holds code 7 within 0.3 dB at tt and at fs, 85 C, 1.08 V, and carries ss, 0 C, 1.08 V as a listed miss.

That table predates the swing rule. On the sizing of commit afd49c2 (written by ``pinsize refine``, doc/refinement.rst), with V(S) from the replica and MSW read at V(S), the same comparison gives the figures below (``ac_deck`` of tests/test_first_pass.py against ``predicted``). These AC runs use ngspice's default settings, like the tables, and read code 7 about 0.05 dB under the sign-off benches, which run with the kit's ``ngbehavior=hsa``. The test holds code 7 within 0.3 dB at all three corners. Before MSW was read at V(S), the pass read code 7 0.61 dB high at fs, 85 C, 1.08 V.

.. list-table:: Code 7 and code 0 at 2 MHz (dB), current sizing
   :header-rows: 1

   * - corner
     - code 7, pass
     - code 7, AC run
     - code 0, pass
     - code 0, AC run
   * - tt
     - 19.86
     - 19.82
     - 1.89
     - 2.09
   * - fs_hot_low
     - 19.12
     - 19.05
     - 1.55
     - 1.68
   * - ss_cold_low
     - 19.73
     - 19.73
     - 2.04
     - 2.25

.. list-table:: Code 7 and code 0 at 2 MHz (dB), and the output pole of the pass (MHz)
   :header-rows: 1

   * - corner
     - code 7, pass
     - code 7, AC run
     - difference
     - code 0, pass
     - code 0, AC run
     - output pole, pass
   * - tt
     - 20.21
     - 20.26
     - -0.05
     - 2.55
     - 2.80
     - 4.999
   * - tt_cold_low
     - 19.91
     - 20.11
     - -0.21
     - 2.57
     - 2.88
     - 5.068
   * - tt_cold_nom
     - 20.30
     - 20.39
     - -0.09
     - 2.62
     - 2.91
     - 5.045
   * - tt_hot_low
     - 19.60
     - 19.56
     - +0.04
     - 2.32
     - 2.51
     - 4.936
   * - tt_hot_nom
     - 20.00
     - 19.97
     - +0.03
     - 2.41
     - 2.59
     - 4.893
   * - ss_cold_low
     - 19.76
     - 20.08
     - -0.32
     - 2.73
     - 3.09
     - 5.072
   * - ss_cold_nom
     - 20.25
     - 20.40
     - -0.15
     - 2.70
     - 3.05
     - 5.050
   * - ss_hot_low
     - 19.50
     - 19.51
     - -0.01
     - 2.37
     - 2.59
     - 4.935
   * - ss_hot_nom
     - 19.97
     - 19.97
     - -0.00
     - 2.45
     - 2.67
     - 4.894
   * - ff_cold_low
     - 20.05
     - 20.16
     - -0.11
     - 2.52
     - 2.77
     - 5.067
   * - ff_cold_nom
     - 20.36
     - 20.41
     - -0.04
     - 2.59
     - 2.82
     - 5.042
   * - ff_hot_low
     - 19.58
     - 19.48
     - +0.10
     - 2.29
     - 2.44
     - 4.942
   * - ff_hot_nom
     - 19.97
     - 19.90
     - +0.07
     - 2.39
     - 2.53
     - 4.895
   * - sf_cold_low
     - 20.02
     - 20.23
     - -0.22
     - 2.95
     - 3.34
     - 5.059
   * - sf_cold_nom
     - 20.31
     - 20.43
     - -0.13
     - 2.76
     - 3.14
     - 5.038
   * - sf_hot_low
     - 19.71
     - 19.74
     - -0.03
     - 2.38
     - 2.61
     - 4.918
   * - sf_hot_nom
     - 20.02
     - 20.03
     - -0.01
     - 2.44
     - 2.66
     - 4.879
   * - fs_cold_low
     - 19.70
     - 19.90
     - -0.21
     - 2.51
     - 2.75
     - 5.082
   * - fs_cold_nom
     - 20.27
     - 20.33
     - -0.05
     - 2.60
     - 2.83
     - 5.055
   * - fs_hot_low
     - 19.39
     - 19.22
     - +0.18
     - 2.28
     - 2.39
     - 4.963
   * - fs_hot_nom
     - 19.96
     - 19.85
     - +0.11
     - 2.40
     - 2.53
     - 4.912

The pass reads the cold corners low by up to 0.32 dB at code 7 and up to 0.39 dB at code 0, and the hot corners high by up to 0.18 dB. It picks the same worst corner for code 7 as the AC run (fs, 85 C, 1.08 V). The lowest code 7 of the AC run is 19.22 dB, 0.28 dB under the 19.5 dB aim of the architecture, because the pass puts code 7 at 20.0 dB at tt and its pole at 5 MHz. With 16 units and a shorter unit, code 7 reached 19.68 dB at its worst corner, but code 0 reached 3.87 dB at sf, 0 C, 1.08 V, 0.13 dB under the gain_min row (an earlier run of this pass, not kept).

pga_bias
--------

``size_pga_bias`` in pinsize/first_pass_bias.py sizes pga_bias from its datasheet (cace/pga_bias.yaml) and from the PGA's sizing. From the datasheet it takes the supply (minimum and typical of the vdd condition), the temperature range and the 21 corners. From the PGA it takes four figures of [origin] and the input device pga_gm.M1:

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - i1_ua
     - current of M1
   * - source_v
     - target voltage of the source of M1 at tt and 27 C
   * - vbp_finger_ua
     - current of a 5/1 pfet_01v8_lvt finger on vbp
   * - vfb_finger_ua
     - current of a 5/1 nfet_01v8 finger on vfb with the outputs at VDD/2

The equations are solved in the order of the table below. Lookups are made at tt, 27 C and 1.2 V unless the step names other corners. Resistor and capacitor units are measured in ngspice once for each temperature and supply of the corner list, because every process corner of sky130A takes the typical passives.

We keep the choices of the hand design that doc/pga_bias.rst gives a reason for. These are the two 5 uA branches, K = 8, L = 2 um for the nMOS reference devices, L = 1 um on vbp, the 10 uA ibias, 0.625 uA a 5/2 finger on vbp_ota, 1.25 uA through each level-shift string and the start-up devices. The other values are choices of the pass: gm/ID = 15 /V for the OTA pair, 0.3 uA through the VDD/4 string, and, for the loop gain of the CMFB loop, a 7.5 uA tail, the mirror ratio of 4/5 and a sense divider of two RQ units an arm that is a lag network (zero at 400 kHz, gain above it 0.4 of DC).

.. list-table::
   :header-rows: 1

   * - step
     - equation
     - result at tt
     - hand sizing
   * - vbp diode MP1
     - fingers = 5 uA / vbp_finger_ua
     - 1
     - 1
   * - reference drop
     - I R = VGS(MN1) - VGS(MN2) at 5 uA, MN2 of K fingers with its source at I R, by fixed-point iteration
     - 90.3 mV
     - 89.9 mV at 5.21 uA (operating-point run)
   * - reference resistor
     - units = I R / (5 uA x RU), RU = 1014.9 Ohm, rounded to whole units
     - 17.79, so 18 units (18.27 kOhm)
     - 17 units (17.25 kOhm)
   * - branch current
     - the reference equation solved for I with 18 units
     - 4.93 uA
     - 5.21 uA (operating-point run)
   * - 10 uA output MN3
     - fingers = ibias / branch current
     - 2
     - 2
   * - vbp_ota diode MP3
     - fingers = ibias / 0.625 uA
     - 16
     - 16
   * - tail MP4
     - fingers = 7.5 uA / 0.625 uA
     - 12
     - 8 (5 uA)
   * - level-shift sources MP9, MP10
     - fingers = 1.25 uA / 0.625 uA
     - 2
     - 2
   * - OTA pair MP6, MP7
     - fingers = 3.75 uA / (current of a 5/1 finger at gm/ID = 15 /V), rounded up to an even count (drawn ABBA)
     - 0.73 uA a finger, so 6
     - 4
   * - MP8
     - fingers = ibias / (3.75 uA / 6)
     - 16
     - 16
   * - loads MN6, MN7
     - 5 and 4 fingers, the smallest pair with the ratio 4/5
     - 5 and 4
     - 5 and 3
   * - vfb load MN5
     - fingers = (1 - 4/5)(3.75 uA + 1.25 uA) / vfb_finger_ua
     - 2
     - 3
   * - vbi feed MP5A, MP5B
     - fingers = M1 current a finger / current of the one-finger stack, rounded
     - 2.13 uA against 2.5 uA, so 1
     - 1
   * - replica resistor RV
     - units = source_v / (replica current x RV unit)
     - 4, source of MN4 at 0.175 V
     - 4
   * - level-shift strings RA, RB
     - the count that gives the pair (MP6, MP7) and the loads (MN5, MN6, MN7) the largest worst margin over the 21 corners
     - 10 units, 253 mV
     - 9 units, 241 mV (operating-point run)
   * - saturation check
     - vds - vdsat of at least 50 mV at ss, 0 C, 1.08 V, fs, 85 C, 1.08 V and sf, 0 C, 1.08 V
     - at least 66.4 mV (MP3, sf, 0 C, 1.08 V)
     - no check
   * - vcm_ref string RC
     - one unit seen from the tap, at most 100 kOhm at its highest corner, length rounded down to the grid
     - 0.35 / 13.59 um, 99.998 kOhm at 0 C
     - 0.35 / 25 um, 184 kOhm
   * - VDD/4 string RQ and divider RD
     - unit = VDD / (4 x 0.3 uA); RD1 and RD2 two units each
     - 0.35 / 135.65 um, 1 MOhm
     - 0.35 / 135 um, 996 kOhm, one unit each
   * - resistor strings
     - current at 1.2 V, at most the 4 uA line of the current budget
     - 3.45 uA
     - 2.2 uA
   * - divider capacitors CDT, CDB
     - CDT = 1 / (2 pi R 400 kHz) with R = 2 units; CDT + CDB + Cgg(MP6) = CDT (2 / 0.4 - 1), so the divider's gain above its zero is 0.4 of DC
     - Cgg = 82.0 fF, CDT 199 fF (9.825 um), CDB 714 fF (18.745 um)
     - 400 fF (14 um), 300 fF (12 um), flat division

The pass raises an error that names the device and the corner when the saturation check fails. It does the same when the tap sees more than 100 kOhm or the strings draw more than their line of the budget. MP1 and MN5 define the currents of vbp and vfb, so their finger counts must come out whole and are not rounded.

The results at tt are the figures of this command, which prints the [origin] figures and the entries:

.. code-block:: text

   python3 -c "from pinsize.datasheet import read_datasheet; from pinsize.sizing import read_sizing; from pinsize.lookup import Lookup; from pinsize.first_pass_bias import size_pga_bias; entries, origin = size_pga_bias(read_datasheet('cace/pga_bias.yaml'), read_sizing('tests/cases/pga_stand_in.toml'), Lookup('build/tables'), 'build/first_pass_try/runs'); print(origin); [print(e.name, e.values) for e in entries]"

tests/cases/pga_stand_in.toml stands in for the PGA's first pass, with the hand M1 (nfet_01v8_lvt, 20 / 0.5 um, 4 fingers). The hand figures are those of doc/pga_bias.rst. The run takes about 28 s.

Changes against the hand sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The reference resistor has 18 units, the nearest whole count to 17.79.
- The level-shift strings have 10 units, 253 mV at tt. The pair's worst margin is then 122.1 mV (fs, 85 C, 1.08 V) and the loads' 110.7 mV (sf, 85 C, 1.2 V), by lookups. One unit less would leave the pair less than the loads.
- The vcm_ref unit is 99.998 kOhm, against 184 kOhm. The string then draws 3.0 uA at 1.2 V, 1.37 uA more than before, which the resistor-strings line of the current budget pays for.
- RQ is 0.5 % longer.

In circuit
~~~~~~~~~~

We ran the operating-point, start-up and CMFB-loop studies of benches/bias_study/run.py on the first-pass sizing. The runs used a copy of run.py whose SIZING, NETLIST and OUT point to build/first_pass_try/ (commands ``python3 build/first_pass_try/bench/run.py op``, ``startup`` and ``cmfb``), because the script reads design/pga_bias/sizing.toml. The figures below came from those runs and were committed with cb59ef4. The cmfb study and its deck benches/bias_study/cmfb.sp have since been retired. The loop bench (``signoff sim signoff/pga.toml loop --schematic``) now measures the phase margin of the CMFB loop, and the amp bench the output common mode.

.. list-table::
   :header-rows: 1

   * - figure
     - first pass
     - hand sizing
   * - ibias at tt
     - 9.53 uA
     - 10.20 uA
   * - ibias over the 21 corners
     - 7.67 to 11.88 uA
     - 8.21 to 12.68 uA
   * - block supply current at tt
     - 31.75 uA
     - 32.4 uA
   * - smallest saturation margin
     - 79.5 mV (MP5B, fs, 85 C, 1.08 V)
     - 55.2 mV (MP5B, fs, 85 C, 1.08 V)
   * - MP3 at sf, 0 C, 1.08 V
     - 80.4 mV
     - 74.2 mV
   * - start-up, 1 us and 1 ms ramps
     - 42 of 42 within 1 %
     - 42 of 42 within 1 %
   * - phase margin of the CMFB loop, code 7
     - at least 71.3 deg
     - at least 70.3 deg
   * - output common mode against VDD/2
     - -11.3 to +17.3 mV
     - -7.7 to +21.9 mV
   * - whole pga supply current at tt
     - 99.15 uA
     - 104.6 uA

ibias sits 4.7 % below 10 uA at tt in circuit, where the tables give 4.93 uA for the branch, so every mirrored current is about 5 % below the hand sizing's. The larger margins and the lower supply current come with that lower current, and we have not separated its effect from that of the new string and counts.
