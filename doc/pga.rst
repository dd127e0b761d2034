The whole PGA
=============

pga is the top cell of the block. It holds pga_core (instance CORE, schematic XCORE) and pga_bias (instance BIAS, schematic XBIAS), joined by vbp, vbi, vfb and ct, inside two supply rings. Each cell is described in its own note (doc/pga_core.rst, doc/pga_bias.rst, doc/pga_gm.rst). This note gives the floorplan, the area and every row of the specification at its worst corner, on the schematic and after extraction.

Floorplan
---------

layout/pga.tcl places pga_core as drawn and pga_bias under it with the left edges aligned. It reads both cells' GDS and finds every port by its label.

.. image:: pga_layout.png

The picture is written by ``make pictures`` from build/gds/pga.gds.

- The channel between the two cells holds one metal2 track for each joining net and each output, and three vss tracks. Each net drops from pga_core's bottom edge on metal3 to its track and rises from its track to pga_bias's top edge. The generator takes the first order of the tracks in which no drop of one net meets a rise of another. vfb and ct are high-impedance lines into the signal path, so each has a vss track on either side (order from the top: outp, outn, vdd, vbp, vbi, vss, vfb, vss, ct, vss).
- vbi leaves pga_core at its top edge, because the gate-bias strings sit there. It runs over the top of pga_core on metal2, down the right-hand side on metal3 and into the channel.
- The supply rings are metal4, vdd inside and vss outside, each 2 um wide. Every vdd and vss track of the channel reaches both sides of its ring.
- inp, inn, b3 to b0 and rs leave through the top edge on metal3, under the rings. outp, outn (metal2) and vcm_ref (metal3) leave through the right-hand edge. vdd and vss are labelled on the top side of their rings.
- The nets that the noise bench probes (gp and gn of pga_core, and vbi) are labelled in the top cell as well, because signoff keeps only the top cell's names when a planted fault rebuilds the layout.

The LEF abstract lef/pga.lef is written from the GDS by layout/lef.tcl (Magic's ``lef write -hide``), with the direction and use of every port. signoff's lef check holds it to the layout, and its [[rebuilt]] check holds the committed file to the one just built.

Area
----

.. list-table:: Area from signoff (CELL.area_um2 of the sign-off run in the two-core clean-clone .ci/run of commit 18d4bdb)
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
   * - pga_gm
     - in pga_core
     - 1,825
   * - pga_core
     - about 103 x 127
     - 13,129
   * - pga_bias
     - 106.7 x 74.0
     - 7,895
   * - pga
     - 122.9 x 227.8
     - 27,998

The whole PGA misses the stretch goal of 20,000 um2 by 40 %. The two blocks alone take 21,024 um2. The rest is the channel (11.4 um high), the vbi line beside pga_core and the two rings with their clearances. pga_bias is about 4 um wider than pga_core, so the level of pga_core is partly empty on its right. This is listed as stretch:area.

Rows of the specification
-------------------------

Every row is judged at the 21 corners, but mc_yield, on 40 mismatch samples at tt, 27 C, and at ss and fs, 85 C, all at 1.08 V, and cmrr and psrr, on the same samples at tt, 1.08 V. The extracted netlist is signoff's extraction of the whole pga with wiring capacitance (parasitics = "c"). The schematic figures are from ``signoff sim signoff/pga.toml amp noise loop mc bias dist startup --schematic`` on the design of commit 18d4bdb. The extracted figures are from the sign-off run of the two-core clean-clone .ci/run of commit 18d4bdb (SIGNOFF PASS). The mc deck of the present commit runs the common-mode and supply inputs at 27 C only and gives the same figures.

.. list-table:: Worst value of every row, schematic and extracted
   :header-rows: 1

   * - row
     - limit
     - schematic
     - extracted
   * - gain_max
     - at least 18 dB
     - 19.67 dB (fs_hot_low)
     - 19.34 dB (fs_hot_low)
   * - gain_min
     - at most 4 dB
     - 3.20 dB (sf_cold_low)
     - 3.00 dB (sf_cold_low)
   * - monotonic
     - 1
     - 1 at every corner
     - 1 at every corner
   * - bandwidth
     - at least 4 MHz
     - 5.15 MHz (sf_hot_nom)
     - 4.64 MHz (sf_hot_nom)
   * - noise
     - at most 40 nV/rtHz
     - 30.75 nV/rtHz (ff_hot_low)
     - 31.18 nV/rtHz (ff_hot_low)
   * - supply_current
     - at most 150 uA
     - 124.93 uA (fs_hot_nom)
     - 124.88 uA (fs_hot_nom)
   * - cmfb_phase_margin
     - at least 45 deg
     - 64.95 deg (sf_hot_nom)
     - 61.62 deg (sf_cold_nom)
   * - mc_yield
     - at least 0.95
     - 39 of 40 at tt, 40 of 40 at ss_hot_low and fs_hot_low
     - 40 of 40 at tt, ss_hot_low and fs_hot_low
   * - output_cm
     - at most 50 mV
     - 9.45 mV (ss_hot_low)
     - 9.80 mV (ss_hot_low)
   * - output_thd
     - at most 1 %
     - 0.67 % (ss_cold_low)
     - 0.79 % (ss_cold_low)
   * - startup
     - 1
     - 42 of 42 settle
     - 42 of 42 settle
   * - vcm_ref
     - at most 20 mV
     - 10.10 mV (ff_cold_nom)
     - 10.04 mV (ff_cold_nom)

Both mc_yield columns are judged against the committed gain table of the extracted pga (doc/pga_gain_table.csv, ``make gains``). The schematic's gains lie about 0.3 dB above it, so the one schematic sample that fails at tt (sample 15) does so on its gain, 1.02 dB from the extracted typical. ``make mc-corners`` holds the row on the extracted pga at all ten 1.08 V corners: 40 of 40 at each (doc/pga_bias.rst, section Output common mode with mismatch).

At their worst corners (fs_hot_low and sf_hot_nom) extraction costs code 7 0.33 dB and the bandwidth 10 %. The first pass counts 0.47 dB at tt for code 7, with the wire resistance that sign-off leaves out (below, and doc/pga_core.rst, section First-pass terms). THD rises by 0.12 % at its worst corner, where the output stages have the least headroom.

The sign-off extraction leaves out wire resistance. An rc extraction of the whole pga gives about 47,000 lines of netlist. In a trial sign-off run with parasitics = "rc" on the working tree before commit 6f63484 (stopped by hand), the amp bench took about 13 minutes a corner, because ngspice falls back to gmin stepping at every operating point. The CI budget cannot hold that at 21 corners. The extraction study of pga_core alone (``make core-extract`` on the build of commit e5dbdee, doc/pga_core.rst) measures what the resistance adds: at tt, code 7 loses 0.17 dB more at 2 MHz and the bandwidth 2 % more (4.63 against 4.54 MHz), and at ss, 85 C, 1.08 V the same. On the worst extracted figures that leaves gain_max near 19.2 dB and the bandwidth near 4.55 MHz, both still met. This is listed as misses:pga_rc.

Planted faults
--------------

.. list-table:: Faults of the sign-off run
   :header-rows: 1

   * - fault
     - patch
     - must fail
   * - swapped_tables
     - tests/faults/swapped_tables.patch
     - opcheck
   * - gain_resistor_open
     - tests/faults/gain_resistor_open.patch
     - lvs
   * - gain_resistor_open_mc
     - the same patch, pga_core and pga rebuilt
     - spec:mc_yield

gain_resistor_open_mc opens one unit of pair 0 in the layout. The mc bench on the rebuilt, extracted pga then finds code 6 near the gain of code 7 in every sample, more than 1 dB from the committed gain table, so the yield falls to 0.

tests/faults/input_pair_quarter.patch cuts M1 and its replica MN4 to a quarter of their width. It has no entry in the sign-off run. The layout generators draw 5 um fingers and cannot draw the 1.25 um fingers of the patch (the rebuilt layout fails lvs, and its extraction sits with the bias at zero current, so spec:noise would fail for the wrong reason). On the schematic (``signoff sim signoff/pga.toml noise --schematic`` on a patched copy of the tree of commit 6f63484) the worst noise is 33.17 nV/rtHz at ss_hot_low, against 30.74 nV/rtHz without the fault in the schematic run named above, under the 40 nV/rtHz row. As pinsize architecture expects, the noise row does not catch a quarter-width input pair. This is listed as pga_fault:input_pair_quarter.
