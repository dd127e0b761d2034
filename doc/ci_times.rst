CI step times
=============

.ci/run prints a line at the start of each step with the time of the step before it. The figures below are from one run of .ci/run on a clean clone of commit 13b8a96, with a copy of the shared folder beside it, an empty HOME and CI=true, pinned to two cores (``taskset -c 0,1``) while helpers ran layout and extraction work on three of the other cores.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install (apt-get, pip)
     - 10
   * - make test (515 tests; the rest is the 60 gm/ID tables in 20 ngspice processes)
     - 572
   * - make (first pass of pga, ``pinsize refine``, pga_bias from the refined sizing, views, opcheck of the whole pga at 21 corners, the layouts of pga_gm and pga_core, guard rings, the centroid check, typical gain table)
     - 729
   * - signoff run signoff/pga.toml (drc, lvs and pex of pga_gm and pga_core, rebuilt, every binding row on the schematic at all 21 corners with both ramps and 40 mismatch samples in 352 s, the swapped_tables and gain_resistor_open faults in 106 s)
     - 458
   * - total
     - 1769

The run ended with SIGNOFF OPEN and exit 0. The same two-core run of commit d4175e7, whose array generator routes the jumpers by a search (about 10 s against 2 s), took 1724 s: install 11, make test 557, make 699 and signoff run 457 s (spec 344 s, faults 112 s), with another clean-clone run on six other cores. A clean-clone run of commit f7893a0 on six cores took 980 s. Against the run of commit ef8be71 (1342 s), the sign-off run grew by 368 s, because the schematic of the whole pga is now held to every row in every run, and make by the layout of pga_core. The clean-clone run of commit 4ac1991 on two cores took 1580 s (install 9, make test 474, make 661, signoff run 436); it failed rebuilt, because the datasheets had changed after the sizings in design/ were written, which 13b8a96 mends. After the layout of the whole pga lands, the benches run on the extracted netlist, and the times must be measured again.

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
