gm/ID tables and the lookup check
=================================

Tables
------

`pinsize tables` (`make tables`) sweeps each of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at tt, ss, ff, sf and fs and at 0, 27 and 85 C, one ngspice process a run, 60 runs in all. Every run puts all lengths of its device in parallel on one set of sources and sweeps VGS (0 to 1.2 V in 10 mV steps), VDS (25 mV to 1.2 V in 25 mV steps, with the midpoints from 37.5 to 387.5 mV near the saturation edge) and VSB (0 to 0.6 V in 0.1 V steps). The device is one 5 um finger with the diffusion geometry that pinsize writes into its netlists.

.. list-table::
   :header-rows: 1

   * - device
     - tabulated lengths (um)
   * - nfet_01v8, nfet_01v8_lvt, pfet_01v8
     - 0.15, 0.25, 0.5, 1, 2, 4
   * - pfet_01v8_lvt
     - 0.35, 0.5, 1, 2, 4

A table is rebuilt when its fingerprint (the model files, the grid, the lengths, the finger width and the pinsize version) changes. The lookup interpolates linearly in VSB, VDS and VGS, on the logarithm of id, gm, gds and gmbs, at a tabulated length only, and raises an error that names the device and the axis outside the grid.

Build time on this machine, for a fresh folder at commit e2a876c:

.. list-table::
   :header-rows: 1

   * - workers
     - runs
     - wall time
     - CPU time
   * - 8 (8 cores)
     - 60
     - 1 min 03 s
     - 7 min 37 s
   * - 2
     - 60
     - 4 min 09 s
     - 7 min 57 s

A run takes 7.2 to 8.7 s, most of it reading the models. The 60 tables take 562 MB in build/tables, which is never committed.

The lookup check
----------------

`pinsize opcheck` (`make opcheck`) biases pga_gm in a bench at each of the 21 sign-off corners (M2 from I1 into a diode of M2, the gates from I1 into a replica of M1 whose source sits near 0.18 V, the outputs held at VDD/2, rs high), takes the terminal voltages of every transistor from the .op, and compares the lookup at those voltages with a direct .op of the same device (model, W, L, fingers and voltages). The rs switch is checked on its on-resistance from a direct .op instead, against 5 % of the inner units of Rs that it shorts. build/pga/opcheck.csv lists every comparison with the sizing fingerprint.

Worst figures at each corner, from the clean-clone .ci/run of commit e2a876c (doc/ci_times.rst):

.. list-table::
   :header-rows: 1

   * - corner
     - worst lookup error (gm or gds)
     - MSW on-resistance (share of 10 inner units)
   * - tt
     - 0.33 % (M6P gds)
     - 117 Ohm (1.2 %)
   * - tt_cold_low
     - 0.33 % (M6P gds)
     - 207 Ohm (2.1 %)
   * - tt_cold_nom
     - 0.33 % (M6P gds)
     - 112 Ohm (1.1 %)
   * - tt_hot_low
     - 0.37 % (M6P gds)
     - 208 Ohm (2.0 %)
   * - tt_hot_nom
     - 0.37 % (M6P gds)
     - 127 Ohm (1.2 %)
   * - ss_cold_low
     - 0.32 % (M6P gds)
     - 270 Ohm (2.7 %)
   * - ss_cold_nom
     - 0.32 % (M6P gds)
     - 134 Ohm (1.3 %)
   * - ss_hot_low
     - 0.42 % (M6P gds)
     - 252 Ohm (2.4 %)
   * - ss_hot_nom
     - 0.39 % (M6P gds)
     - 146 Ohm (1.4 %)
   * - ff_cold_low
     - 0.33 % (M6P gds)
     - 149 Ohm (1.5 %)
   * - ff_cold_nom
     - 0.31 % (M6P gds)
     - 87 Ohm (0.9 %)
   * - ff_hot_low
     - 0.40 % (M6P gds)
     - 213 Ohm (2.0 %)
   * - ff_hot_nom
     - 0.36 % (M6P gds)
     - 134 Ohm (1.3 %)
   * - sf_cold_low
     - 0.32 % (M6P gds)
     - 162 Ohm (1.6 %)
   * - sf_cold_nom
     - 0.33 % (M6P gds)
     - 99 Ohm (1.0 %)
   * - sf_hot_low
     - 0.38 % (M6P gds)
     - 171 Ohm (1.6 %)
   * - sf_hot_nom
     - 0.39 % (M6P gds)
     - 113 Ohm (1.1 %)
   * - fs_cold_low
     - 0.33 % (M6P gds)
     - 284 Ohm (2.8 %)
   * - fs_cold_nom
     - 0.32 % (M6P gds)
     - 131 Ohm (1.3 %)
   * - fs_hot_low
     - 0.36 % (M6P gds)
     - 266 Ohm (2.5 %)
   * - fs_hot_nom
     - 0.33 % (M6P gds)
     - 146 Ohm (1.4 %)

Every comparison passes with a 5 % limit. The largest errors are on gds of M6, which sits at VDS of about 0.18 V, nearest the saturation edge. The MSW on-resistance is highest at fs and ss with 1.08 V, at 2.8 % of what it shorts.

Checks of the check
-------------------

- The weak-inversion gm/ID of the table equals the slope of ln(id) against VGS from the table's own currents (tests/test_lookup.py), which would catch a gm stored twice or halved.
- A lookup at an off-grid point in saturation agrees with a direct ngspice .op within 5 % (tests/test_lookup.py).
- The planted fault tests/faults/swapped_tables.patch answers ss queries from the ff tables and the reverse. In the sign-off run of doc/ci_times.rst it makes `make opcheck` fail on 128 of 357 comparisons. At ss, 0 C and 1.08 V the gm errors are 50 % (M6, M8), 89 % (M2) and 162 % (M1), and the gds errors reach 432 % (M2).
