CI step times
=============

.ci/run prints a line at the start of each step with the time of the step before it. The figures below are from one run of .ci/run on a clean clone of commit ef8be71, with a copy of the shared folder beside it, an empty HOME and CI=true, pinned to two cores (``taskset -c 0,1``) while another clean-clone run used the remaining six cores of the machine.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install (apt-get, pip)
     - 9
   * - make test (454 tests; the rest is the 60 gm/ID tables in 20 ngspice processes)
     - 548
   * - make (first pass of pga, ``pinsize refine``, pga_bias from the refined sizing, views, opcheck of the whole pga at 21 corners, pga_gm layout, guard rings, typical gain table)
     - 695
   * - signoff run signoff/pga.toml (drc, lvs and pex of pga_gm, rebuilt, the swapped_tables fault at the 8 ss and ff corners in 84 s, the rest open)
     - 90
   * - total
     - 1342

The run ended with SIGNOFF OPEN and exit 0. The run on the other six cores took 852 s. In a separate timing on two cores, the first pass of the pga took 177 s and ``pinsize refine`` 283 s (doc/refinement.rst). The refinement added about 5 minutes to make against the run of commit 2317c86 (384 s), and the tests about 3 minutes. While the layout of the whole pga is missing, ``signoff run`` simulates none of the benches, so the time after extraction must be measured again when the layout lands.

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

Together they take about 7 minutes on two cores; dist alone took 202 s with other workers loading the machine, and about 100 s is expected on two free cores (8.1 s for one run on an idle core). While the layout of the whole pga is missing, ``signoff run`` does not simulate them: each row stops at the missing layout. ``make gains`` runs in ``make``. The times after extraction will be larger and are to be measured when the layout lands.
