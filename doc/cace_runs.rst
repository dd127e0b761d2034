CACE runs at schematic level
============================

Both datasheets, cace/pga.yaml and cace/pga_bias.yaml, run in CACE 2.13.0 itself (the PyPI release, python3 3.11). CACE substitutes the conditions into the templates, netlists them with xschem, runs ngspice and judges the limits. Nothing is run beside CACE. The command is ``make cace``, which runs::

   OMP_NUM_THREADS=1 cace cace/pga_bias.yaml --source schematic --jobs 3 --no-progress-bar
   OMP_NUM_THREADS=1 cace cace/pga.yaml --source schematic --jobs 3 --no-progress-bar \
       --skip-parameter dist startup layout_area

``--jobs 3`` is one semaphore for every parameter of a datasheet, so at most 3 ngspice processes run at once, and every template sets ``num_threads=1``. A parameter runs over the product of its conditions, which is the 20 swept corners (5 models x 1.08/1.2 V x 0/85 C). The typical point tt, 1.2 V, 27 C is not among them. The Monte Carlo row runs 40 samples at tt, 1.08 V, 27 C.

Templates
---------

The templates are xschem schematics under benches/, one per sign-off bench. Each one holds the whole bench as SPICE text in a single code block, with ``CACE\{name\}`` for the conditions and the reserved names (corner, temperature, vdd, cl, f_gain, gain_window, cm_window, iterations, root, simpath, filename, N). Each bench writes one line of values in SI units to ``CACE{filename}_CACE{N}.data``, and the ``variables`` entry of the datasheet names its columns.

.. list-table::
   :header-rows: 1

   * - template
     - follows
     - parameters
     - columns written
   * - benches/tb_amp.sch
     - benches/amp/amp.sp and pinsize.figures amp
     - pga amp
     - gain_max (dB), gain_min (dB), monotonic, bandwidth (Hz), supply_current (A), cm_to_cm (dB), supply_to_cm (dB), output_cm (V)
   * - benches/tb_noise.sch
     - benches/noise/noise.sp
     - pga noise
     - noise (V/rtHz)
   * - benches/tb_bias.sch
     - benches/bias/bias.sp
     - pga_bias bias, pga bias
     - bias current (A), vcm_ref error (V)
   * - benches/tb_loop.sch
     - pinsize/loop.py
     - pga loop
     - cmfb_phase_margin (deg)
   * - benches/tb_mc.sch
     - benches/mc/mc.sp and pinsize.figures mc
     - pga mc
     - mc_yield (0 or 1 for one sample), cmrr (dB), psrr (dB)

The benches compute the worst value over the codes in ngspice, the way pinsize.figures does from the per-code prints. tb_bias.sch serves both datasheets. pga_bias reads its first column and pga its second (``null`` ignores the other). The models come from ``.lib .../combined/sky130.lib.spice CORNER`` (``tt_mm`` for the Monte Carlo row, with ``.option seed`` set to the sample number), which holds the same model files that signoff includes. CACE copies the kit's spinit to each run folder as .spiceinit, so ``ngbehavior=hsa`` is set as in signoff's runs.

Some points of the templates follow from how CACE 2.13 behaves here:

- A SPICE template is refused, so the benches are schematics (see below).
- A template must sit directly in paths.templates (benches/). A template in a subfolder stops the run before any simulation.
- CACE's own schematic netlist (build/cace/CELL/netlist/schematic/CELL.spice) is captured from xschem/CELL.sch. Those are the unfilled templates of pinsize views, and ngspice cannot load the result. The benches therefore include the filled netlists design/CELL/CELL.spice, the same schematic netlists signoff simulates. paths.schematic is left as it is.
- tb_mc.sch needs the typical gain of every code. It holds a copy of doc/pga_gain_table.csv in a ``compose`` line, which must be copied again whenever ``make gain-table`` writes a new table.
- tb_loop.sch cannot cut a net inside a cell, so it places the two instances of design/pga/pga.spice itself and puts the probe between vfb of pga_bias and vfb of pga_core (pga_core's vfb drives only M14P and M14N, and MN5 stays on the OTA side). These two lines must follow pga.spice. A loop that never crosses unity, or whose phase starts more than 45 deg from 0, writes no result, so CACE reports an error.

What CACE refused
-----------------

These messages are from CACE 2.13.0 on this machine, with a throwaway copy of cace/pga_bias.yaml under /tmp.

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - template ``bias/tb_bias.spice``
     - ``ERROR TODO: Implement substitution for spice templates!`` (parameter_ngspice.py:563), parameter Error, no simulation
   * - template ``bias/tb_bias.sp``
     - ``ERROR Unsupported file extension for template: bias/tb_bias.sp``, then ``UnboundLocalError: cannot access local variable 'condition_sets' where it is not associated with a value``
   * - template ``bias/tb_bias.sch`` (in a subfolder)
     - ``FileNotFoundError: [Errno 2] No such file or directory: '.../parameters/bias/bias/tb_bias.sch'`` (shutil.copyfile in parameter_ngspice.py:253)
   * - ``.include CACE{DUT_path}`` (CACE's capture of xschem/pga_bias.sch)
     - ngspice exits 1 with ``Undefined parameter [mpr_nf]`` at netlist line 4, and more of the same

A SPICE template also gets no conditions, because CACE 2.13 looks only for the escaped form ``CACE\{name\}`` (``WARNING No conditions found in template``).

Three parameters of pga do not run. dist and startup have no bench, and CACE stops them with ``ERROR Could not find template file benches/dist/tb_dist.sch.`` and ``... benches/startup/tb_startup.sch.``. layout_area is skipped by CACE itself at schematic level (``Netlist source is schematic capture. Not running area measurements.``). ``make cace`` leaves all three out. After the summary CACE logs ``ERROR No (compressed) GDS layout found.`` while it writes build/cace/CELL/doc. The exit status is still 0.

Results
-------

The runs are build/cace/pga_bias/runs/RUN_2026-12-23_23-29-33 and build/cace/pga/runs/RUN_2026-12-23_23-30-04 (4 min 32 s for both), from ``make cace`` on 8 cores with 3 jobs, on the first-pass sizing of commit 30e7c76, before the refinement (doc/refinement.rst) was written. CACE has not run on the refined sizing yet. The worst values below come from CACE's summary.md of each run (three decimals). The corner names are those of signoff/pga.toml. Every row passes in CACE. The two stretch rows (``fail: false``) miss their limit, and CACE reports them without failing. In these runs the amp parameter still held cmrr and psrr as the output common mode's response, the figures now named cm_to_cm and supply_to_cm. The cmrr and psrr rows now belong to the mc parameter, and CACE has not run them there yet.

.. list-table::
   :header-rows: 1

   * - parameter
     - row
     - limit
     - worst over the runs
     - at
   * - amp
     - gain_max
     - at least 18 dB
     - 19.133 dB
     - fs_hot_low
   * - amp
     - gain_min
     - at most 4 dB
     - 3.336 dB
     - sf_cold_low
   * - amp
     - monotonic
     - at least 1
     - 1
     - every corner
   * - amp
     - bandwidth
     - at least 4 MHz
     - 5.129 MHz
     - sf_hot_nom
   * - amp
     - supply_current
     - at most 150 uA
     - 121.800 uA
     - fs_hot_nom
   * - amp
     - cmrr (stretch)
     - at least 40 dB
     - 15.164 dB, missed
     - sf_cold_nom
   * - amp
     - psrr (stretch)
     - at least 40 dB
     - 1.580 dB, missed
     - ff_hot_nom
   * - amp
     - output_cm
     - at most 50 mV
     - 22.154 mV
     - fs_hot_low
   * - noise
     - noise
     - at most 40 nV/rtHz
     - 30.496 nV/rtHz
     - ff_hot_low
   * - bias
     - vcm_ref
     - at most 20 mV
     - 10.095 mV
     - the five cold_nom corners (equal to six digits)
   * - loop
     - cmfb_phase_margin
     - at least 45 deg
     - 80.498 deg
     - sf_hot_nom
   * - mc
     - mc_yield
     - mean at least 0.95
     - 1 (40 of 40 samples pass)
     - tt, 1.08 V, 27 C

pga_bias has one row, bias_current (stretch, no limit). CACE gives 7.665 uA at sf_cold_low as the minimum, 9.708 uA as the median of the 20 corners and 11.880 uA at fs_hot_nom as the maximum. The spread (maximum - minimum) / median is 43 %, far above the 10 % aim.

Comparison with signoff
-----------------------

Every worst value of these runs equals the worst value of ``signoff sim signoff/pga.toml BENCH --schematic`` on the same sizing to the three decimals CACE prints (doc/pga_benches.rst at commit 30e7c76), and the corners of the worst are those of signoff. On the earlier sizing (f884eb8) we also compared single runs. We ran ``signoff sim signoff/pga.toml amp --schematic --corner ss_cold_low`` (run in build/signoff/pga.sim.amp/spec/amp/ss_cold_low, 9 s). Its gain_max is 20.1103 dB. CACE's run_01 of the amp parameter (ss, 0 C, 1.08 V) in RUN_2026-12-23_16-04-53 wrote 20.1103 dB, so the two agree to the six digits CACE keeps. The other seven amp figures agree to the printed digits as well. The largest difference is in bandwidth, 5.24794 MHz in CACE against 5.247937 MHz in signoff, a difference of 3 Hz that comes from rounding CACE's data line.

The Monte Carlo samples match too. CACE sample N uses seed N, as signoff's sample N does. Every one of the 40 per-sample gain errors printed by tb_mc.sch is within 5e-5 dB of the gain_err_db of the same sample in build/signoff/pga.sim.mc/spec/mc/tt_vdd_1.08_sample_N/post.log. Those signoff runs were already in build/ and were not made for this note.
