Output level
============

The output_thd row asks for at most 1 % THD of a 2 MHz tone at 0.15 V peak differential output, worst of codes 7, 4 and 0, at every corner. Codes 4 and 0 share the lowest load (load word 0111), so they carry the same output current. Code 0 also has the largest input, about 0.11 V peak differential, and the source of M1 (node S, the drain of M6) follows it.

All figures on this page are from the dist bench on the schematic, ``signoff sim signoff/pga.toml dist --schematic`` at all 21 corners, unless a line says otherwise. The attempts were run on copies of commit cb784d8 with the change named in each row, each resized by ``pinsize size --first-pass`` and written by ``pinsize views``.

Where the distortion comes from
-------------------------------

Two mechanisms set the THD, one for each code.

Code 0 is a headroom case. With the first-pass sizing of cb784d8, V(S) sits at 0.135 V at ss, 0 C, 1.08 V and swings from 0.092 to 0.177 V at code 0. M6 carries I1 plus the peak current through Rs just when V(S) is lowest, and its vdsat rises from 52 mV to 105 mV over the period. At its current peak M6 is 13.6 mV into triode (``swing_deck`` of tests/test_first_pass.py, run on the cb784d8 netlists). M8 copies the gate voltage of M6, so the output expands on that half-period. Code 0 reached 1.72 % (sf, 0 C, 1.08 V) and was over 1 % at all eight cold corners.

Code 4 is a current case. Its input is a third of code 0's, but Rs at rs = 1 is small (four units, about 4 kOhm differential), so the source impedance of the follower loop matters. At 2 MHz that impedance is set by the gates of M6 and M8 on node X rather than by gds, about 2 pi f C_X / (gm1 gm6). For the cb784d8 sizing (six 5 x 1 um fingers on X, about 0.26 pF) this is near 100 Ohm, 2.5 % of Rs. M6's current swings by about 80 % of I1 at this level, so gm6, and with it this impedance, swings too and distorts the current in Rs. Code 4 reached 0.78 % (ss, 0 C, 1.08 V). Every change below that added capacitance on X, or lowered the drain-source voltage of M1, moved code 4 up.

Code 7 has the highest load and the smallest current, and stays under 0.1 % in every run.

Attempts
--------

.. list-table:: THD (%), worst corner of each code, and the cost
   :header-rows: 1

   * - attempt
     - code 0
     - code 4
     - result
   * - cb784d8 as committed (M1 21.5 S/A, 4 fingers; M6 and M8 L 1 um)
     - 1.72 (sf_cold_low)
     - 0.78 (ss_cold_low)
     - row missed at 8 corners
   * - 1. V(S) up by one RV unit of the vbi replica (0.175 to 0.218 V at tt)
     - 0.71
     - 0.97
     - MP5B keeps 28.5 mV of vds minus vdsat at fs, 85 C, 1.08 V (make oprun), under the 50 mV rule; the pga_bias pass refuses it. A half-length unit (22 mV a step) leaves MP5B 44.0 mV by the pass, also refused.
   * - 2. lower vdsat of M6 (gm/ID 20 S/A instead of 15)
     - 1.06
     - 1.88
     - worse; M6 and M8 twice as wide on X
   * - 3. M1 at 25 S/A (28 fingers), so V(S) rises at the same vbi
     - 0.72
     - 1.39
     - code 4 over; M1's drain capacitance on X
   * - 4. as 1, with M1 and MN4 in an isolated p-well (body on source)
     - 0.64
     - 1.07
     - MP5B 64.8 mV, but code 4 over; with M1 at L 1 um code 4 reached 1.23 %, with the rs switch at 2 % instead of 5 % 1.10 %
   * - 5. M6 and M8 at L 0.5 um, nothing else
     - 1.91
     - 0.36
     - code 4 fixed, code 0 unchanged
   * - 6. as 5, M1 at 23.5 S/A (10 fingers)
     - 0.71
     - 0.64
     - row met
   * - 7. as 5, M1's gm/ID from the swing rule (22.5 S/A, 6 fingers), M6 and M8 with even fingers (2 and 4)
     - 0.61 (sf_cold_low)
     - 0.47
     - row met at every corner, gain_max only 0.68 dB over its limit
   * - adopted: as 7, with the rs switch at 2.5 % of the inner units (7 fingers instead of 3)
     - 0.52 (sf_cold_low)
     - 0.60 (ss_cold_low)
     - row met at every corner

The adopted design takes the two fixes that each address one mechanism. M6 and M8 at L = 0.5 um have a quarter of the gate area on X at the same gm/ID. M1 at a lower current per finger than its replica MN4 lifts V(S) at the same vbi, so MP5B keeps its margin.

The higher V(S) costs gain at the hot corners, because the rs switch MSW has its source on V(S) and its on-resistance nearly doubles from 0.18 to 0.24 V at fs, 85 C, 1.08 V. With MSW at 5 % of the inner units, code 7 fell to 18.68 dB there. At 2.5 % (7 fingers) it is 19.13 dB, and code 4 rose from 0.47 to 0.60 %. The refinement (doc/refinement.rst) then moved M1 to 23.16 S/A (8 fingers), MSW to 1.6 % and the load switches to 3.8 %. The committed design gives 0.69 % worst (ss, 0 C, 1.08 V, code 4), and its figures at every row are in doc/pga_benches.rst.

The swing rule of the first pass
--------------------------------

The first pass now computes V(S) from the vbi replica instead of taking the replica's source voltage for it. The replica is MP5A over MP5B on vbp into the diode MN4 (one finger of M1), with its source on RV. RV is chosen so that the replica's source is 0.18 V at tt, and follows the load unit at the other corners. V(S) is the replica's gate less the gate voltage of M1 at I1.

At each corner the pass then takes codes 0 and 4 at the output level of the THD row. For each code it takes the input that gives 0.15 V peak differential, the swing of V(S) and the peak current through Rs. From these it finds vds minus vdsat of M1, M2, M6, M8, M12 and M14 on both half-periods (``swing_margins`` in pinsize/first_pass.py). The pass raises M1's gm/ID in steps of 1 S/A from 21.5 S/A while M6 keeps less than 20 mV at any corner, and refuses a sizing that leaves any of these devices under 20 mV. The adopted sizing keeps 33.7 mV, with M6 at ss, 0 C, 1.08 V binding.

The limit of 20 mV is set against ngspice. For the cb784d8 sizing at ss, 0 C, 1.08 V and code 0, the pass reads V(S) at 0.146 V against 0.135 V in an operating point of the cb784d8 netlists, and the swing margin at -8.4 mV against -13.6 mV in ``swing_deck`` on the same netlists. The row failed there with 1.62 %. Two things lower V(S) in ngspice: the bias pass rounds RV to whole units (0.175 V instead of 0.18 V at tt), and the replica draws less current than the pass assumes (2.08 uA against about 2.5 uA at tt). tests/test_first_pass.py holds the margin within 8 mV of the transient on the committed sizing, and a pass that halves the swing or adds it instead of subtracting it fails that test. For the adopted first pass (30e7c76) the pass gives 33.7 mV, where the row is met.

Costs
-----

Against cb784d8 on the schematic, the adopted first pass (commit 30e7c76) moves these rows (worst corner each). The refined design's figures are in doc/refinement.rst.

.. list-table::
   :header-rows: 1

   * - row
     - cb784d8
     - adopted
   * - output_thd (%)
     - 1.72
     - 0.60
   * - gain_max (dB)
     - 19.26
     - 19.13
   * - noise (nV/rtHz)
     - 28.58
     - 30.50
   * - supply_current (uA)
     - 121.78
     - 121.80
   * - cmfb_phase_margin (deg)
     - 70.86
     - 80.50
   * - mc_yield
     - 40 of 40
     - 40 of 40

Noise rose by 1.9 nV/rtHz at its worst corner, which is now ff, 85 C, 1.08 V. We have not split the rise by device. The first pass reads MSW at each corner's V(S), so its code 7 now agrees with an AC run within 0.07 dB at tt, fs, 85 C, 1.08 V and ss, 0 C, 1.08 V (doc/first_pass.rst).
