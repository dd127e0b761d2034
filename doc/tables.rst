gm/ID tables and the lookup check
=================================

Tables
------

`pinsize tables` (`make tables`) sweeps each of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at tt, ss, ff, sf and fs and at 0, 27 and 85 C, 60 tables in all. One ngspice process serves each device and corner, 20 processes in all. It loads the models once and sweeps the temperatures in turn, with `option temp` set before the sweeps of each, and only the temperatures whose tables are missing or stale are swept. Every process puts all lengths of its device in parallel on one set of sources and sweeps VGS (0 to 1.2 V in 10 mV steps), VDS (25 mV to 1.2 V in 25 mV steps, with the midpoints from 37.5 to 387.5 mV near the saturation edge) and VSB (0 to 0.6 V in 0.1 V steps). The device is one 5 um finger with the diffusion geometry that pinsize writes into its netlists.

.. list-table::
   :header-rows: 1

   * - device
     - tabulated lengths (um)
   * - nfet_01v8, nfet_01v8_lvt, pfet_01v8
     - 0.15, 0.25, 0.5, 1, 2, 4
   * - pfet_01v8_lvt
     - 0.35, 0.5, 1, 2, 4

A table is rebuilt when its fingerprint (the model files, the grid, the lengths, the finger width and the pinsize version) changes. The lookup interpolates linearly in VSB, VDS and VGS, on the logarithm of id, gm, gds and gmbs, at a tabulated length only, and raises an error that names the device and the axis outside the grid.

Build time on two cores for an empty folder, from `taskset -c 0,1 python3 -m pinsize.cli tables --out build/tables_new --workers 2`. The same command with pinsize/tables.py of commit e2a876c (one process a table, unchanged up to commit 2377576) gives the first row. We ran the two builds back to back, old code first, twice. No other process was seen on cores 0 and 1 during either pair. The pairs differ by up to a fifth, so a new time compares only with the old time of its own pair.

.. list-table::
   :header-rows: 1

   * - code
     - ngspice processes
     - wall time (first pair, second pair)
     - CPU time (first pair, second pair)
   * - one process a table (e2a876c)
     - 60
     - 4 min 05 s, 4 min 56 s
     - 8 min 06 s, 9 min 44 s
   * - one process a device and corner
     - 20
     - 2 min 52 s, 2 min 59 s
     - 5 min 35 s, 5 min 51 s

A process takes 14 to 22 s for its three temperatures, where a one-temperature process of the old code took 7 to 13 s, about half of it loading the models. In each pair the 60 tables of the new build are byte for byte the same as those of the old build, so a temperature set by `option temp` gives exactly what a deck of its own with `.temp` gives. The 60 tables take 562 MB in build/tables, which is never committed.

The lookup check
----------------

`pinsize opcheck` (`make opcheck`) takes the operating point of the whole pga (pga_core with pga_gm and the real pga_bias, code 7, inputs at VDD/2, 2 pF on each output) at each of the 21 sign-off corners, reads the terminal voltages of every transistor, and compares the lookup at those voltages with a direct .op of the same device (model, W, L, fingers and voltages). Switches are checked on their on-resistance from a direct .op instead: MSW against 5 % of the inner units of Rs that it shorts at every corner, and each load switch against 5 % of its pair at ss, 0 C, 1.08 V, the corner of its sizing rule, with the other corners reported for information. The decoding inverters, the start-up devices and MP8 (sized as a copy of the OTA input device) are left out with their reason. build/pga/opcheck.csv lists every row with the fingerprints of both sizing files, and the run fails when a netlist was not written from the sizing as it is now.

Worst figures at each corner, from the clean-clone .ci/run of commit b7e7496 (1243 comparisons, all passing):

.. list-table::
   :header-rows: 1

   * - corner
     - worst lookup error (gm or gds)
     - largest switch share
   * - tt
     - 0.29 % (BIAS.MP5B gm)
     - 1.1 % (CORE.GM.MSW)
   * - tt_cold_low
     - 0.64 % (BIAS.MP5A gm)
     - 1.7 % (CORE.SW0 for information)
   * - tt_cold_nom
     - 0.52 % (BIAS.MP5A gm)
     - 1.2 % (CORE.SW0 for information)
   * - tt_hot_low
     - 0.33 % (BIAS.MP5A gm)
     - 2.4 % (CORE.GM.MSW)
   * - tt_hot_nom
     - 0.25 % (CORE.GM.M6P gds)
     - 1.4 % (CORE.GM.MSW)
   * - ss_cold_low
     - 0.64 % (BIAS.MP5A gm)
     - 4.4 % (CORE.SW0)
   * - ss_cold_nom
     - 0.67 % (BIAS.MP5A gm)
     - 2.6 % (CORE.SW0 for information)
   * - ss_hot_low
     - 0.43 % (BIAS.MP5A gm)
     - 2.8 % (CORE.GM.MSW)
   * - ss_hot_nom
     - 0.37 % (BIAS.MP5A gm)
     - 1.6 % (CORE.GM.MSW)
   * - ff_cold_low
     - 0.44 % (CORE.GM.M6P gds)
     - 1.3 % (CORE.GM.MSW)
   * - ff_cold_nom
     - 0.38 % (BIAS.MP5B gm)
     - 0.8 % (CORE.GM.MSW)
   * - ff_hot_low
     - 0.22 % (BIAS.MP2 gds)
     - 2.5 % (CORE.GM.MSW)
   * - ff_hot_nom
     - 0.20 % (BIAS.MP5A gm)
     - 1.5 % (CORE.GM.MSW)
   * - sf_cold_low
     - 0.55 % (BIAS.MP5A gm)
     - 9.9 % (CORE.SW0 for information)
   * - sf_cold_nom
     - 0.67 % (BIAS.MP5A gm)
     - 4.8 % (CORE.SW0 for information)
   * - sf_hot_low
     - 0.42 % (BIAS.MP5A gm)
     - 1.9 % (CORE.SW0 for information)
   * - sf_hot_nom
     - 0.43 % (BIAS.MP5A gm)
     - 1.4 % (CORE.SW0 for information)
   * - fs_cold_low
     - 0.42 % (CORE.GM.M6P gds)
     - 2.3 % (CORE.GM.MSW)
   * - fs_cold_nom
     - 0.34 % (CORE.GM.M6P gds)
     - 1.2 % (CORE.GM.MSW)
   * - fs_hot_low
     - 0.21 % (CORE.GM.M2P gds)
     - 3.4 % (CORE.GM.MSW)
   * - fs_hot_nom
     - 0.31 % (BIAS.MP5A gm)
     - 1.8 % (CORE.GM.MSW)

The largest lookup errors are on gm of the vbi feed devices (MP5A and MP5B) and on gds of M6, which sits at VDS of about 0.18 V, nearest the saturation edge. The clean-clone CI run of commit e2a876c, before pga_core and pga_bias existed, checked pga_gm alone in a bench with ideal bias and found at most 0.42 % (M6 gds).

Checks of the check
-------------------

- The weak-inversion gm/ID of the table equals the slope of ln(id) against VGS from the table's own currents (tests/test_lookup.py), which would catch a gm stored twice or halved.
- A lookup at an off-grid point in saturation agrees with a direct ngspice .op within 5 % (tests/test_lookup.py).
- The planted fault tests/faults/swapped_tables.patch answers ss queries from the ff tables and the reverse. In the sign-off run of doc/ci_times.rst (commit b7e7496) it makes `make opcheck` fail on 464 of 1243 comparisons. At ss, 0 C and 1.08 V the gm errors reach 166 % (M1) and the gds errors 427 % (M2).
