CI step times
=============

.ci/run prints a line at the start of each step with the time of the step before it. The figures below are from one run of .ci/run on a clean clone of commit e2a876c, with a copy of the shared folder beside it, an empty HOME and CI=true, on this machine (8 cores).

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install (apt-get, pip)
     - 7
   * - make test (152 tests; they build reduced gm/ID tables and the pga_gm layout on the way)
     - 76
   * - make (views, 60 gm/ID tables, opcheck at 21 corners, layout, guard rings)
     - 108
   * - signoff run signoff/pga.toml (drc, lvs and pex of pga_gm in 7 s, the swapped_tables fault in 353 s, the rest open)
     - 358
   * - total
     - 549

The run ended with SIGNOFF OPEN and exit 0. signoff runs each fault on one core, so the fault entry costs the same on a 2-core machine, where the tables take about four times as long (doc/tables.rst). Every later CI run prints the same step lines, so its log gives the times of that landing.
