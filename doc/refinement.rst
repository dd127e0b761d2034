Refinement
==========

``pinsize refine`` (pinsize/refine.py) takes the first pass of the pga (build/pga/first_pass.toml, with the unit values and reference ratios it measured in build/pga/first_pass.json) and searches the freedom that the first pass leaves. It writes build/pga/sizing.toml with its origin (made_by, seed, trial count, finalist count, sample count, the chosen trial, its score and the row that sets it) and build/pga/refine.csv, one line per trial. ``make`` runs the first pass and the refinement in turn, and sign-off holds design/pga/sizing.toml to the rebuilt file.

What it moves
-------------

The first pass fixes the gain equations: k, I1, the load and Rs unit counts of every code with their loss terms, the unit length, the coupling capacitor and the gate bias resistor. Changing any of them moves the code table, so the refinement keeps them. It sizes the transistors again from these choices, with the first pass's own equations (``size_devices`` and ``size_switches`` in pinsize/first_pass.py):

.. list-table::
   :header-rows: 1

   * - variable
     - range
     - what it sets
     - first pass
   * - gm/ID of M1
     - 21.5 to 25 S/A
     - M1 fingers, and with them V(S) through the vbi replica
     - 22.5 (swing rule)
   * - gm/ID of M6
     - 12 to 18 S/A
     - M6 fingers, M8 at k times M6
     - 15
   * - length of M6 and M8
     - 0.5 or 1 um (tabulated lengths)
     - area on node X against matching
     - 0.5
   * - trim current
     - 2 to 4 uA
     - M12 and M14 fingers
     - 3 uA
   * - rs switch share
     - 1.5 to 5 % of the inner units
     - MSW fingers
     - 2.5 %
   * - load switch share
     - 3 to 5 % of the pair at ss, 0 C, 1.08 V
     - SW0 to SW3 fingers
     - 5 %

The drain junctions of M8 that the first pass measures in ngspice stay those of its 0.5 um length, also for a trial at 1 um. The lengths of M1, M2, M12 and M14 stay at the first pass's values. M2 and M12 are fingers of the vbp line, whose length pga_bias defines. M1 at 1 um raised the THD of code 4 (doc/output_level.rst).

Score
-----

Every margin is normalised to its limit: (value - limit) / limit for a lower limit and (limit - value) / limit for an upper one. The score of a design is its least margin, and designs with the same least margin are told apart by the next one.

- Trials are scored from the tables. The first pass's model gives code 7, code 0 and the output pole at all 21 corners, which stand for gain_max, gain_min and bandwidth. Its rules stand for the rows it cannot compute: the swing rule (20 mV at the signal peaks of codes 0 and 4) for output_thd, 50 mV of saturation at ss, 0 C, 1.08 V, and 1 uA of trim.
- A trial whose lookups fail (a gm/ID outside the tables, a current the tables cannot give) is recorded as failed and never ranked.
- The finalists are the best trials by the model, taken in turn. Each is written as a sizing with its netlists and run in ngspice: the amp bench at all 21 corners (gain_max, gain_min, bandwidth, supply_current, output_cm), the noise bench at the five hot corners of the low supply, which hold the highest noise of the schematic runs of doc/pga_benches.rst (the hot corners at 1.2 V come within 0.06 nV/rtHz of them), and the dist bench at the three corners of the least swing margin. When those rows and the rules hold, the mc bench runs a nominal sample and 40 samples with seeds 1 to 40 at tt, 27 C, 1.08 V. The yield term is the share of samples whose gains stay within 1 dB of the nominal run's and whose output common mode stays within 50 mV of VDD/2.
- A finalist whose ngspice run fails is marked failed. A finalist whose least margin is negative gives way to the next, up to two finalists. The chosen design is the best finalist by its margins from ngspice and the rules.
- The cmfb phase margin is not in the score, because its probe needs the flattened netlist of the loop bench. It is measured by sign-off on the committed design (80.8 deg worst on the schematic against 45 deg).

The finalists run with the kit's own ngspice settings (libs.tech/ngspice/spinit, ``ngbehavior=hsa``) as the run folder's .spiceinit. Without them ngspice reads the nominal gain of code 7 0.047 dB lower, and every mismatch sample comes out different, because the setting decides how a device's m scales its mismatch.

Run
---

``make`` at commit afd49c2 (seed 1, 24 trials, up to 2 finalists, 40 samples). Every trial completed. Trial 0 is the first pass itself. Trials 1, 3 and 20 broke the swing rule (M1 at 21.6 to 22.96 S/A with M6 at 16 to 17 S/A). Every other trial was limited by gain_max at fs, 85 C, 1.08 V.

.. list-table:: The best trials by the model
   :header-rows: 1

   * - trial
     - score
     - gm/ID M1, M6 (S/A)
     - L of M6, M8 (um)
     - trim (uA)
     - MSW, load switches
   * - 15 (chosen)
     - 0.0621 (gain_max)
     - 23.16, 15.47
     - 0.5
     - 3.07
     - 1.6 %, 3.8 %
   * - 22
     - 0.0595
     - 23.21, 13.03
     - 0.5
     - 2.68
     - 1.9 %, 3.3 %
   * - 0 (first pass)
     - 0.0583
     - 22.5, 15
     - 0.5
     - 3.0
     - 2.5 %, 5 %

Trial 15 held every row and rule in ngspice, so no second finalist ran. Its least margin is the yield term, 39 of 40 samples (0.0263). Sample 18 leaves the common-mode window (58.6 mV). Its next margins are gain_max (0.061, 19.09 dB at fs, 85 C, 1.08 V) and output_thd (0.31, 0.69 % at ss, 0 C, 1.08 V).

With the wiring terms in the first pass (doc/pga_core.rst, section First-pass terms), ``make size WORKERS=8`` on the working tree of commit e5dbdee took 3 min 49 s. Trial 0, the first pass itself, led the model's ranking (0.0668, gain_max at fs, 85 C, 1.08 V), ahead of trials 22 (0.0656, bandwidth) and 13 (0.0642, gain_max). It held every row and rule in ngspice as the first finalist, with 40 of 40 samples, and its least margin there is the yield term's 0.0526 (design/pga/sizing.toml). The refined sizing is therefore the first pass's.

The yield term against the mc bench
-----------------------------------

``signoff sim signoff/pga.toml mc --schematic`` on the same design, with the same 40 seeds, gave 39 of 40 too, and sample 18 fails in both. No sample differs. Every sample's common-mode error is the same to the digits printed, and the gain errors differ by at most 0.005 dB, because signoff's reference is doc/pga_gain_table.csv, which keeps two decimals, and the refinement's reference is its own nominal run.

Against the hand sizing
-----------------------

Worst corner of each row on the schematic. The hand sizing figures are those of the first landing (doc/pga_core.rst, doc/pga_bias.rst, the output level probe of shared/architecture.md). The refined figures come from ``signoff sim signoff/pga.toml BENCH --schematic`` at commit afd49c2 (doc/pga_benches.rst).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - hand sizing
     - refined
   * - gain_max (dB)
     - at least 18
     - 19.62
     - 19.09 (fs_hot_low)
   * - gain_min (dB)
     - at most 4
     - 2.93
     - 2.47 (sf_cold_low)
   * - bandwidth (MHz)
     - at least 4
     - 4.74
     - 5.00 (sf_hot_nom)
   * - supply_current (uA)
     - at most 150
     - 128.6
     - 121.78 (fs_hot_nom)
   * - cmfb_phase_margin (deg)
     - at least 45
     - 70.3
     - 80.82 (sf_hot_nom)
   * - mc_yield
     - at least 0.95
     - 40 of 40, common mode up to 46.8 mV
     - 39 of 40 (sample 18, 58.6 mV)
   * - output_thd (%)
     - at most 1
     - 1.37 (code 0, ss, 0 C, 1.08 V, a probe)
     - 0.69 (ss_cold_low)
   * - noise (nV/rtHz)
     - at most 40
     - not measured
     - 30.33 (ff_hot_low)
   * - output_cm (mV)
     - at most 50
     - 21.9 (make oprun)
     - 24.79 (fs_hot_low)

The refinement gains little over the first pass by the model (0.062 against 0.058 at gain_max). The yield term is the weak row: the output common mode under mismatch reaches the 50 mV window in one sample of 40, and none of the refinement's variables moves it much. The CMFB loop's gain at DC (11 to 14 dB) sets how much of the mismatch of M8 against M12 reaches the outputs, and that loop is pga_bias's.

Cost
----

.. list-table:: On two cores: ``taskset -c 0,1 pinsize size --first-pass --cell pga --workers 2`` and ``taskset -c 0,1 pinsize refine --workers 2`` at commit afd49c2, with other runs on the remaining cores
   :header-rows: 1

   * - step
     - ngspice runs
     - time
   * - first pass of the pga
     - 63 (21 corners x units, switches, junctions) and the reference runs
     - 177 s
   * - 24 trials from the tables
     - none
     - about 55 s
   * - one finalist
     - 21 amp, 5 noise, 3 dist, 41 mc
     - about 230 s
   * - ``pinsize refine`` in all
     - 70
     - 283 s (the same trial and sizing as with 6 workers)

The first pass and the refinement together take 7.7 minutes on two cores. A second finalist, which runs only when the first one misses a row, would add up to another 4 minutes.
