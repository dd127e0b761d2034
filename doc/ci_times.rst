CI step times
=============

.ci/run prints a line at the start of each step with the time of the step before it. The figures below are from one run of .ci/run on a clean clone of commit 6f63484, with a copy of the shared folder beside it, an empty HOME and CI=true, pinned to two cores with ``taskset -c 0,1``. It is the first run in which every cell has a layout and every row is judged on the extracted pga.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install (apt-get, pip)
     - 9
   * - make test (539 tests and the 60 gm/ID tables)
     - 517
   * - make (first pass, ``pinsize refine``, pga_bias, views, opcheck at 21 corners, the layouts of pga_gm, pga_core, pga_bias and pga, the LEF, guard rings, the centroid check, the extraction of pga and the typical gain table)
     - 717
   * - signoff run signoff/pga.toml (drc, lvs and pex of four cells, lef, rebuilt, every row on the extracted pga at all 21 corners with both ramps and 40 mismatch samples in 1118 s, three faults in 422 s)
     - 1541
   * - total
     - 2784

The run ended with SIGNOFF PASS and exit 0 (signoff/pending still holds project rows, none of which names a failing check). The extracted netlist makes the spec step about three times as long as on the schematic (352 s at commit 13b8a96). The earlier two-core run of commit 13b8a96, on the schematic, took 1769 s.

Sign-off benches on two cores
-----------------------------

Each bench was timed when it landed with ``taskset -c 0,1 signoff sim signoff/pga.toml BENCH --schematic`` at commit f884eb8, on the schematic, while other simulations ran on the remaining cores of the machine (doc/pga_benches.rst):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds
   * - amp
     - 21 corners
     - 43
   * - noise
     - 21 corners
     - 5
   * - loop
     - 21 corners
     - 50
   * - mc
     - 40 samples
     - 62
   * - bias
     - 21 corners
     - 4
   * - startup
     - 21 corners x 2 ramps
     - 42
   * - dist
     - 21 corners
     - 202
   * - ``make gains`` (one amp run at tt, 1.08 V)
     - 1
     - 6

Together they took about 7 minutes on two cores; dist alone took 202 s with other workers loading the machine, and about 100 s is expected on two free cores (8.1 s for one run on an idle core). The whole sign-off run of 13b8a96 above simulates all of them in 352 s on two cores. ``make gains`` runs in ``make``.

The mc bench gained two AC points per code for CMRR and PSRR. Timed alternately with the earlier deck on two cores of a shared machine (``taskset -c 4,5 signoff sim signoff/pga.toml mc --schematic``, the tree of commit 4ac1991), it took 80 and 84 s against 68 to 73 s before. The noise bench gained two operating points per corner for its stand-ins, and its time alone was not measured again.
