CI step times
=============

.ci/run prints a line at the start of each step with the time of the step before it. The figures below are from one run of .ci/run on a clean clone of commit f01b9ea, with a copy of the shared folder beside it, an empty HOME and CI=true, on this machine (8 cores).

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install (apt-get, pip)
     - 7
   * - make test (72 tests; builds the views and the pga_gm layout on the way)
     - 13
   * - make (the views and layout were already built by the tests)
     - 1
   * - signoff run signoff/pga.toml (drc, lvs, pex of pga_gm, the rest open)
     - 6
   * - total
     - 27

The run ended with SIGNOFF OPEN and exit 0. Every later CI run prints the same step lines, so its log gives the times of that landing.
