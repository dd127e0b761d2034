CI step times
=============

.ci/run prints a line at the start of each step with the time of the step before it. The figures below are from one run of .ci/run on a clean clone of commit c7a659b, with a copy of the shared folder beside it, an empty HOME and CI=true, pinned to two cores with ``taskset -c 0,1``, while the other cores of the machine were nearly idle.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install (apt-get, pip)
     - 10
   * - make test (603 tests in two pytest processes, and the 60 gm/ID tables)
     - 420
   * - make (first pass, ``pinsize refine``, pga_bias, views, opcheck at 21 corners, the layouts of pga_gm, pga_core, pga_bias and pga, the LEF, guard rings, the centroid check, the extraction of pga and the typical gain table at three corners)
     - 724
   * - signoff run signoff/pga.toml (drc, lvs and pex of four cells, lef, rebuilt, every row on the extracted pga at all 21 corners with both ramps, 40 mismatch samples at each of three corners in 1515 s, three faults in 989 s)
     - 2505
   * - total
     - 3661

The run ended with SIGNOFF PASS and exit 0, but 61 s over the 60 minutes that CI allows on two cores. The Monte Carlo row at three corners runs 120 samples in the spec check and 120 again in the fault gain_resistor_open_mc, and these take most of the sign-off step. The run of commit 18d4bdb took 4491 s, with other simulations on the remaining cores; the mc deck's leak runs at 27 C only, the gain table at three corners and the two pytest processes came after it.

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
