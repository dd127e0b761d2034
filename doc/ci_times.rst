CI step times
=============

.ci/run prints a line at the start of each step with the time of the step before it. The figures below are from one run of .ci/run on a clean clone of commit b7e7496, with a copy of the shared folder beside it, an empty HOME and CI=true, on this machine (8 cores).

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install (apt-get, pip)
     - 9
   * - make test (251 tests; they build reduced gm/ID tables and the pga_gm layout on the way)
     - 101
   * - make (views of the four cells, 60 gm/ID tables, opcheck of the whole pga at 21 corners, layout, guard rings)
     - 112
   * - signoff run signoff/pga.toml (drc, lvs and pex of pga_gm, the swapped_tables fault in 430 s, the rest open)
     - 435
   * - total
     - 657

The run ended with SIGNOFF OPEN and exit 0. signoff runs each fault on one core and runs opcheck twice there (clean and faulted), so the fault entry costs about the same on a 2-core machine, where the tables take about four times as long (doc/tables.rst). Every later CI run prints the same step lines, so its log gives the times of that landing.
