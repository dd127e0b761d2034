First pass
==========

The first pass sizes a block from its design equations, with the gm/ID tables for the transistors and direct ngspice runs for the passive units. Its result is the starting point of the refinement.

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

We keep the choices of the hand design that doc/pga_bias.rst gives a reason for. These are the two 5 uA branches, K = 8, L = 2 um for the nMOS reference devices, L = 1 um on vbp, the 10 uA ibias, 0.625 uA a 5/2 finger on vbp_ota, the 5 uA tail, 1.25 uA through each level-shift string, the mirror ratio of 3/5 and the start-up devices. Three values are new choices of the pass: gm/ID = 15 /V for the OTA pair, 0.3 uA through the VDD/4 string and a lower divider capacitor of five gate capacitances of MP6.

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
     - fingers = 5 uA / 0.625 uA
     - 8
     - 8
   * - level-shift sources MP9, MP10
     - fingers = 1.25 uA / 0.625 uA
     - 2
     - 2
   * - OTA pair MP6, MP7
     - fingers = 2.5 uA / (current of a 5/1 finger at gm/ID = 15 /V), rounded up
     - 0.73 uA a finger, so 4
     - 4
   * - MP8
     - fingers = ibias / (2.5 uA / 4)
     - 16
     - 16
   * - loads MN6, MN7
     - 5 and 3 fingers, the smallest pair with the ratio 3/5
     - 5 and 3
     - 5 and 3
   * - vfb load MN5
     - fingers = (1 - 3/5)(2.5 uA + 1.25 uA) / vfb_finger_ua
     - 3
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
     - unit = VDD / (4 x 0.3 uA)
     - 0.35 / 135.65 um, 1 MOhm
     - 0.35 / 135 um, 996 kOhm
   * - resistor strings
     - current at 1.2 V, at most the 4 uA line of the current budget
     - 3.6 uA
     - 2.2 uA
   * - divider capacitors CDB, CDT
     - CDB = 5 Cgg(MP6), CDT = CDB + Cgg(MP6), so the division is 1/2 at high frequency
     - Cgg = 54.6 fF, CDB 273 fF (11.535 um), CDT 328 fF (12.655 um)
     - 300 fF (12 um), 400 fF (14 um)

The pass raises an error that names the device and the corner when the saturation check fails. It does the same when the tap sees more than 100 kOhm or the strings draw more than their line of the budget. MP1 and MN5 define the currents of vbp and vfb, so their finger counts must come out whole and are not rounded.

The results at tt are the figures of this command, which prints the [origin] figures and the entries:

.. code-block:: text

   python3 -c "from pinsize.datasheet import read_datasheet; from pinsize.sizing import read_sizing; from pinsize.lookup import Lookup; from pinsize.first_pass_bias import size_pga_bias; entries, origin = size_pga_bias(read_datasheet('cace/pga_bias.yaml'), read_sizing('tests/cases/pga_stand_in.toml'), Lookup('build/tables'), 'build/first_pass_try/runs'); print(origin); [print(e.name, e.values) for e in entries]"

tests/cases/pga_stand_in.toml stands in for the PGA's first pass, with the hand M1 (nfet_01v8_lvt, 20 / 0.5 um, 4 fingers). The hand figures are those of doc/pga_bias.rst. The run takes about 28 s.

Changes against the hand sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The reference resistor has 18 units, the nearest whole count to 17.79.
- The level-shift strings have 10 units, 253 mV at tt. The pair's worst margin is then 137.5 mV (fs, 85 C, 1.08 V) and the loads' 115.1 mV (sf, 85 C, 1.2 V), by lookups. One unit less would leave the pair less than the loads.
- The vcm_ref unit is 99.998 kOhm, against 184 kOhm. The string then draws 3.0 uA at 1.2 V, 1.37 uA more than before, which the resistor-strings line of the current budget pays for.
- RQ is 0.5 % longer. CDT and CDB come out 18 % and 9 % smaller in capacitance, because the gate of MP6 is 55 fF by the tables, where the hand values leave 100 fF for it.

In circuit
~~~~~~~~~~

We ran the operating-point, start-up and CMFB-loop studies of benches/bias_study/run.py on the first-pass sizing. The runs used a copy of run.py whose SIZING, NETLIST and OUT point to build/first_pass_try/ (commands ``python3 build/first_pass_try/bench/run.py op``, ``startup`` and ``cmfb``), because the script reads design/pga_bias/sizing.toml.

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
