Design review
=============

The plan of the PGA was reviewed before any circuit was drawn. The table below keeps each finding with its fix and the test or run that covers it. A row whose test does not exist yet says so, and its item stays open in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 26 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - open item
   * - 1
     - pfet_01v8 current sources need about 1.07 V of threshold at ss, 0 C (10/1 um), so M2, M12, the mirrors and the reference stop at 1.08 V.
     - high
     - Every pMOS source, mirror and reference device is pfet_01v8_lvt with L of at least 0.35 um, and every pMOS source leaves its diode branch its saturation voltage at ss, 0 C, 1.08 V. In pga_gm, M2 is a pfet_01v8_lvt of L = 1 um.
     - Not yet. The amp and bias benches that print vds minus vdsat of M2, M12 and the reference devices do not exist.
     - pga:spec:*, pinsize:rules
   * - 2
     - The highest gain lands at 16 to 18 dB, because k RLd/Rs ignores the follower gain of M1, the output conductance across RLd/2 and the roll-off at 2 MHz.
     - high
     - The first pass carries the four loss terms and aims code 7 at 19.5 dB or more at the worst corner before extraction, with a lower Rs at rs = 1.
     - Not yet. The first pass, its 0.3 dB test against an ngspice AC run and the amp bench do not exist.
     - pinsize:first_pass, pga:spec:gain_max
   * - 3
     - M8 at VDD/2 carries 6 to 15 % more than k times M6 at 0.18 V, which the CMFB trim cannot absorb at L = 0.5 um.
     - high
     - M12 is sized from the table current of M8 at VDD/2 plus the trim, and M6 and M8 have L of at least 1 um. In pga_gm, M6 and M8 have L = 1 um.
     - Not yet. The operating-point runs of I(M14) and the output common mode at all 21 corners need pga_core.
     - pinsize:first_pass, pga:spec:mc_yield
   * - 4
     - The pMOS tail of the CMFB OTA was fed from an nMOS bias line, so its current collapses at 1.08 V.
     - high
     - The OTA tail is mirrored from a pMOS line (vbp_ota), and each bias line names the device type it drives.
     - Not yet. pga_bias and its bias bench do not exist.
     - pga_bias:sizing
   * - 5
     - The lookup check is undefined on switches (VDS = 0, gm = 0), and interpolation across length bins misses gds by 6 to 78 %.
     - high
     - Length is chosen from the tabulated list, queries outside the grid raise, and switches are checked on their on-resistance from a direct .op.
     - Not yet. The tables, the lookup and opcheck do not exist.
     - pinsize:tables, pinsize:opcheck
   * - 6
     - opcheck read the sizing of the previous landing, and the mc bench read extracted gains before anything was extracted.
     - high
     - The flow runs first pass, refinement, views, opcheck, layout, typical gains, sign-off in that order, and opcheck.csv carries the fingerprint of the sizing. Every view that pinsize writes already names the fingerprint of the sizing it came from.
     - Not yet. opcheck and the gain table do not exist.
     - pinsize:opcheck, pga:rebuilt
   * - 7
     - The supply current passes 150 uA at the low resistor crossing (ss, 85 C), where a res_high_po beta multiplier gives +43 %.
     - high
     - The target at tt is at most 100 uA, and the reference runs two 5 uA branches mirrored up to 10 uA.
     - Not yet. make crossings and the amp bench do not exist.
     - study:crossings, pga:spec:supply_current
   * - 8
     - Cutting M1 to a quarter width raises noise only to about 31 nV/rtHz at tt and 35 at 85 C, under the 40 nV/rtHz limit, so the planted fault cannot fail the noise row.
     - medium
     - None to the design. The fault stays as specified and is carried as a listed miss with its figure unless the built design shows otherwise.
     - Not yet. The fault entry comes with the amp bench.
     - pga_fault:input_pair_quarter
   * - 9
     - One opened unit of the b0 pair makes code 6 equal code 7 and fails no gain row.
     - medium
     - The mc bench takes its typical gains from the committed table, and the fault has an lvs entry and a spec:mc_yield entry.
     - Not yet. pga_core's layout and the mc bench do not exist.
     - pga_fault:gain_resistor_open
   * - 10
     - CI ran sign-off twice and the datasheet runs, past 60 minutes on two cores.
     - medium
     - make stops before sign-off, .ci/run runs signoff run once, and the datasheet is built outside CI.
     - .ci/run runs `signoff run signoff/pga.toml` once and prints the time of each step. doc/ci_times.rst gives the times of a run.
     - none
