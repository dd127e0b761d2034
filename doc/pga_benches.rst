Sign-off benches of the PGA
===========================

Five benches measure the rows of the specification. Each is an entry of signoff/pga.toml, and signoff runs it at every sign-off corner (the mc bench at its own corner and samples) on the netlist it supplies: the schematic netlists of design/ until the layout of the whole pga exists, the extracted netlist after that.

.. list-table::
   :header-rows: 1

   * - bench
     - files
     - cell
     - figures
   * - amp
     - benches/amp/amp.sp, then ``python3 -m pinsize.figures amp``
     - pga
     - gain_db_codeN (every code at 2 MHz), gain_max_db, gain_min_db, monotonic, bw_mhz, idd_ua, vocm_err_mv, cm_to_cm_db, supply_to_cm_db
   * - noise
     - benches/noise/noise.sp
     - pga
     - irn_nv, onoise_nv, gain_db, rbias_p_kohm, rbias_n_kohm
   * - loop
     - ``python3 -m pinsize.loop`` (pinsize/loop.py)
     - pga
     - pm_deg, fu_mhz, t0_db, pm_deg_codeN
   * - mc
     - benches/mc/mc.sp, then ``python3 -m pinsize.figures mc``
     - pga
     - pass, gain_err_db, vocm_err_mv, cmrr_db, psrr_db
   * - bias
     - benches/bias/bias.sp
     - pga_bias
     - ibias_ua, tail_ua, vcm_ref_err_mv
   * - dist
     - benches/dist/dist.sp, then ``python3 -m pinsize.thd``
     - pga
     - fund_v_codeN, thd_pct_codeN (codes 7, 4 and 0), thd_pct
   * - startup
     - benches/startup/startup.sp
     - pga
     - settled, settle_us, idd_dev_pct, vocm_dev_mv

The benches drive pga through its ports:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
     - in the benches
   * - vdd, vss
     - supply
     - 1.08 to 1.2 V, ground and substrate
     - the corner's supply ({vdd}), 0 V
   * - inp, inn
     - in
     - differential input, AC-coupled inside pga
     - VDD/2 plus half the differential signal each
   * - outp, outn
     - out
     - differential output
     - 2 pF to ground each
   * - b3, b2, b1, b0
     - in
     - load word, CMOS levels
     - 0 V or VDD per code
   * - rs
     - in
     - degeneration bit, 1 for the high-gain half
     - 0 V or VDD per code
   * - vcm_ref
     - out
     - VDD/2 for the channel filter, unbuffered, for gate inputs; DC load at most 100 nA drawn or pushed
     - open, and 100 nA either way in the bias bench

Every bench loads each output with 2 pF, holds the inputs at VDD/2 and drives the code bits at 0 V or VDD. The code table is that of shared/architecture.md (code 7 is load word 0000 with rs = 1, code 0 is 0111 with rs = 0).

amp
---

The deck first sweeps code 7 from 10 kHz to 100 MHz and takes bw_mhz where the gain falls 3 dB below its peak on the high side (the input coupling makes a high-pass corner near 100 kHz, so the peak and not the gain at a fixed low frequency is the reference). It then steps through the eight codes. For each it takes the operating point (supply current and output common mode) and three AC points at 2 MHz, with a differential input, a common-mode input and a supply input in turn. The deck prints every per-code value as NAME_codeN. pinsize.figures reads them from run.log and prints the row figures:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - gain_max_db, gain_min_db
     - greatest and least of the eight gains at 2 MHz (listed under as_printed, since a gain in dB may be negative)
   * - monotonic
     - 1 when the gain of every code is above the gain of the next lower code, else 0
   * - idd_ua
     - greatest supply current over the codes
   * - vocm_err_mv
     - greatest distance of (outp + outn)/2 from VDD/2 over the codes, as an absolute value
   * - cm_to_cm_db
     - least over the codes of the differential gain over the gain from an input common-mode source to the output common mode
   * - supply_to_cm_db
     - least over the codes of the differential gain over the gain from the supply to the output common mode

The last two are not CMRR and PSRR. A corner run has no mismatch, so a common-mode or supply input reaches the differential output only through numerical noise. They describe the output common mode, which the ADC's input range sees, and no row reads them. CMRR and PSRR come from the mismatch samples of the mc bench. A missing or doubled NAME_codeN line, or a value that is not a finite number, makes the post fail (tests/test_figures.py).

noise
-----

One .noise point at 2 MHz at code 7, referred to the differential input source. It is a bench of its own so that a fault planted on the input pair simulates only this bench. tests/test_noise_bench.py runs the same circuit at tt with ngspice's per-device noise summary and checks that the root-sum-square of every device's output noise, divided by the gain from the input pins, gives irn_nv within 3 %. In that run the largest input-referred terms per device are M1P and M1N (10.80 nV/rtHz each), M2P and M2N (8.34), M6 (6.65) and Rs (6.71).

The 800 kOhm gate-bias strings of M1 are res_xhigh_po units. The kit models their body as a resistance that depends on its own voltage, which ngspice turns into a behavioural element with no thermal noise, so without help irn_nv would leave out both strings. The bench therefore places a noise-only stand-in across each string, from vbi (``xdut.vbi``) to the gate (``xdut.xcore.gp`` and ``xdut.xcore.gn``):

- a plain resistor of the string's resistance, which adds 4kT/R;
- a voltage-controlled current source of minus its conductance on the same two nodes, which takes the resistor's current back out, so the operating point and every gain stay exactly as they were.

The resistance comes from the kit in the same run. The gates draw no current, so the control block runs an operating point, pushes 10 nA into each gate, runs a second one and divides the change of each string's voltage by 10 nA. It prints both values (rbias_p_kohm, rbias_n_kohm), sets the stand-ins with ``alter`` and removes the test currents before the noise run. A string outside 400 kOhm to 1.6 MOhm stops ngspice with exit code 1 (tested just either side of both ends, by pushing 4.99, 5.01, 19.97 and 19.99 nA where the bench divides by 10 nA). That catches stand-ins on a net that does not exist, whose floating node reads about -3 kOhm. The strings read 800.3 to 800.5 kOhm at every corner in the sign-off run of commit 13b8a96 (see Schematic-level results). The kit's temperature coefficient of the body (tc1 of -1.47e-3 /K) is not applied to that behavioural element either, so a lone unit reads 100.10 kOhm at 0 C and 100.08 kOhm at 85 C. The bench uses the resistance that the kit simulates.

tests/test_noise_bench.py checks the stand-ins at tt, 27 C, 1.2 V:

- code 7's gain is 19.821 dB with and without them (0.01 dB allowed; the test runs without the kit's .spiceinit, which the sign-off runs have, so it reads 0.047 dB under them);
- irn_nv with them (28.24 nV/rtHz) equals the root-sum-square of irn_nv without them (27.07 nV/rtHz) and 4kT/R of each string referred to the input, within 3 %. The referral is an AC run of its own: a 1 A current across each string against the gain from vid. Each string adds about 5.8 nV/rtHz;
- the per-device summary still adds up to irn_nv within 3 %, with the stand-ins set as the bench sets them;
- stand-ins moved to a missing net fail the run.

On the extracted netlist the stand-ins must reach the same three nets. signoff reaches an inner net by its schematic name (``xdut.xcore.gp``), and under a layout fault only where the top cell labels it, so pga's layout labels vbi and pga_core's layout labels gp and gn on metal. On the extracted pga the strings read 800.7 kOhm at tt, the same as on the schematic, and under a planted layout fault they still read through the top cell's labels (xcore_gp, xcore_gn and vbi). A net that the extracted netlist does not have becomes a new floating node, the string reads far outside its range and the run fails, so the figure cannot read low without notice.

loop
----

pinsize.loop reads the netlist that signoff gives the bench, flattens pga, moves the gates of the trim sinks M14P and M14N (every MOS with its gate on vfb and a diffusion on outp or outn) to a net of their own, and inserts a two-injection probe in the cut: a voltage source from vfb to the gates and a current source into vfb. MN5 of the OTA keeps its gate on vfb. For each of the eight codes the deck runs one AC sweep per injection (1 kHz to 1 GHz, 40 points a decade) and writes the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2). The phase margin is taken at the downward unity crossings of T, and the bench prints the least over the crossings and the codes. It fails when T never crosses unity, when its phase at 1 kHz is more than 45 deg from 0 (a swapped sense or positive feedback), or when the cut finds no vfb or no such gate (tests/test_loop.py).

Code 7 gives the least margin at every corner. Codes 7 and 3, and codes 4 and 0, give the same margin, because the rs switch carries no common-mode signal.

The cross-check (tests/test_loop.py, deck benches/loop/gate_injection.sp, tt, 27 C, 1.2 V, code 7, on the schematic) opens the loop a second time, at the gate of the OTA input MP6, with a single voltage source from ctdiv to the gate: the gate draws no DC current and loads ctdiv far less than the sense divider drives it, so T = -v(ctdiv)/v(gate), and pinsize.loop's phase_margin reads it. On the design of commit 18d4bdb (the test's own two runs) the probe gives 69.8 deg at 1.52 MHz and 18.74 dB at 1 kHz, the injection 70.8 deg at 1.56 MHz and 18.74 dB. The test allows 10 deg, 10 % of fu and 0.5 dB, so half or twice the margin, or a swapped sense, fails it. A closed-loop step no longer serves as the check: the sense divider is a lag network, so the loop is not of two poles.

mc
--

Per sample and per code, the deck prints the gain at 2 MHz, the output common mode, and the gains from the input common-mode source (vic) and from the supply to the differential output v(outp) - v(outn), each from a single-frequency AC run. The deck takes the output common mode from the operating point of the code's first AC run (``.option keepopinfo``) instead of an op of its own, and the supply from its source (``@vdd[dc]``). The 40 samples give the same gains and common modes as the deck with separate operating points did. Each operating point starts with gmin stepping (``noopiter``): without it, the 120 samples of the three corners of the row (extracted pga, commit 18d4bdb) gave the same figures within 0.004 dB, but sample 35 at tt failed its direct Newton attempt, and the dynamic stepping that followed overflowed in a resistor body, an ngspice error that voids the run. The CMRR and PSRR rows are judged at tt only, the one corner at 27 C, so the deck runs the common-mode and supply inputs only at 27 C (it reads the temperature of the load capacitor), and pinsize.figures fails a run at 27 C that lacks them and gives no CMRR or PSRR elsewhere. At ss and fs, 85 C, a sample then needs 8 AC runs instead of 24. tests/test_figures.py checks that the locked rows of CMRR and PSRR lie at 27 C only. pinsize.figures compares each gain with its typical value from doc/pga_gain_table.csv and prints pass = 1 when every code is within the gain window and every common mode within the common-mode window of VDD/2. The two windows (1 dB and 50 mV) are default conditions of cace/pga.yaml. It also prints the sample's worst gain error and common-mode error, and cmrr_db and psrr_db. CMRR is the differential gain over the common-mode-to-differential gain of the same code, PSRR the differential gain over the supply-to-differential gain, and each is the least over the eight codes. A missing, short or garbled gain table, a missing or doubled per-code line or a value that is not finite makes the post fail, and the run with it (tests/test_figures.py, which also picks the worst code in both orders).

A second simulation checks one sample. ``python3 benches/mc/cmrr_tran.py RUN_FOLDER`` takes a sample's own deck from a sign-off run (its seed and mismatch switch, and signoff's .spiceinit, which sets ``ngbehavior=hsa``), replaces the control block and runs a transient for each tone at the sample's worst code: 10 mV differential, 20 mV common mode and 20 mV on the supply at 2 MHz, each settled for 10 periods and read over 4 by pinsize.thd. It fails beyond 1 dB. On sample 9 of a sign-off run of the tree of commit 4ac1991 (code 0, its worst; that run's least CMRR and PSRR, sample 30, equal those of the 13b8a96 run below) the transients give a CMRR of 55.24 dB against 55.26 dB printed, and a PSRR of 48.52 dB against 48.54 dB. On sample 30, the least, they give 36.02 dB against 36.24 dB.

The typical gain table is written by ``make gains``: nominal amp runs at the corners of the locked Monte Carlo row (tt, ss_hot_low and fs_hot_low), all at 1.08 V, on the pga that signoff sim extracts (``signoff sim signoff/pga.toml amp --corner tt,ss_hot_low,fs_hot_low --at vdd=1.08``), read by ``pinsize gains``. The table holds one row for each corner and supply, and the post of the mc bench judges a sample against the row of its own corner and supply, which signoff gives it as SIGNOFF_CORNER and SIGNOFF_VDD. A run whose corner or supply has no row fails. signoff's rebuilt check holds the committed table to the one just built. A mismatch run cannot give its own nominal, because a run keeps one sample's mismatch throughout, and a faulted build cannot move the reference, because the table is committed.

The locked row holds the samples at tt, 27 C, and at ss and fs at 85 C, all at 1.08 V. ``make mc-corners`` runs the same bench at all ten 1.08 V corners (signoff/pga_mc_corners.toml, a row of its own outside CI) and prints each corner's count of passing samples (pinsize.mc_corners, tests/test_mc_corners.py). It first writes build/pga/gain_table_corners.csv from the committed design the same way, at tt and the ten corners, and names it to the post in PINSIZE_GAIN_TABLE.

bias
----

pga_bias alone, with ct held at VDD/2 by a source (it is the core's centre tap) and the other outputs unloaded, since their loads in the core are gates. ibias_ua is the drain current of MN3 (the 10 uA output) and tail_ua that of MP4 (the OTA tail). vcm_ref_err_mv is printed twice, with 100 nA drawn from vcm_ref and with 100 nA pushed into it, so the row is judged on the worse of the two.

Extraction renumbers the devices, so the bench reads the two currents through copies of MN3 and MP4 (same model, size and count), each at the gate, drain and source voltages of its original, taken from the inner nets vbn, vbp_ota and tail by voltage-controlled sources. The gates draw nothing and the sources only sense, so the cell is not loaded. tests/test_bias_bench.py holds the copies' lines to those of design/pga_bias/pga_bias.spice and compares the copies with device probes of the schematic at tt and at fs, 85 C, 1.2 V (within 0.01 %). A missing inner net leaves the copy's gate floating, and ngspice fails the run.

dist
----

One run per corner drives codes 7, 4 and 0 in turn with a differential 2 MHz sine. The first input comes from the small-signal gain, and two short transients (two periods each, the second one measured) rescale it from their own fundamental toward 0.15 V peak differential. A third transient of four periods is written out, and pinsize.thd takes its last two periods. The sine starts at the phase where the input coupling (2 pF into 800 kOhm) is already in its steady state, so its 1.6 us time constant needs no settling time.

pinsize.thd reads the output level vout_pk and the tone frequency from cace/pga.yaml, takes the harmonics from a Hann-weighted DFT over whole periods, and prints each code's fundamental, each code's THD over harmonics 2 to 10 and the worst of the three as thd_pct. If any fundamental ends more than 2 % from vout_pk, it prints no THD and exits non-zero, so the run fails. tests/test_thd.py holds it to synthetic tones (a second harmonic of 0.99 % and 1.01 %, a third harmonic, a fundamental 1.9 %, 2.1 % and 3 % off, missing and garbled waveforms, the worst pick in both orders) and to ngspice's own ``fourier`` on the same waveform (0.99985 % against 0.999846 %). On the sf_cold_low run of the earlier sizing (f884eb8), ``fourier`` of the bench's own waveforms gave 0.0628, 0.7744 and 1.7178 % against 0.0613, 0.7732 and 1.7182 % from pinsize.thd (codes 7, 4 and 0). An 8 us settling time and 500 points a period instead of 200 moved the THD by at most 0.2 % of its value.

The row is met at every corner (0.69 % worst, ss_cold_low, code 4). Code 0 had missed it at the eight cold corners with the earlier sizing (1.72 %, sf_cold_low), where M6P left saturation at its current peak. doc/output_level.rst gives the analysis of both codes, the attempts and the swing rule that the first pass now applies.

startup
-------

The supply ramps from 0 V over the row's parameter ramp (1 us and 1 ms, passed as ``.param ramp``) with every node at 0 (``uic``, no operating point first), at code 7 with the inputs at VDD/2 following the supply. The transient stops 20 us after the ramp ends, and an operating point at full supply in the same run gives the reference values. settled is 1 when, at the end, the supply current (averaged over the last 2 us, because the trapezoidal method makes i(vdd) alternate by up to 0.5 % from step to step) is within 1 % of its operating-point value and the output common mode within 1 mV. The supply current carries every bias branch, and the bench reads only i(vdd), v(outp) and v(outn), so it needs no device name and runs after extraction as it does on the schematic.

On the schematic every corner settles, at most 11.2 us after a 1 us ramp (sf_cold_low) and by the end of every 1 ms ramp. tests/test_startup_bench.py removes the start-up branch (MS1 to MS3) from a copy of pga_bias with tests/faults/no_startup.patch and runs the bench at ss, 0 C, 1.08 V with the 1 us ramp: the copy prints settled = 0 (the supply current stays about 96 % low) and the clean design prints 1. Without the branch the block stays off at 15 of the 21 corners with the 1 us ramp and at 6 with the 1 ms ramp. At the six hot corners of tt, ff and fs it starts without the branch, so the bench cannot tell the branch is missing there.

Schematic-level results
-----------------------

From the whole sign-off run (``signoff run signoff/pga.toml``) of the two-core clean-clone .ci/run of commit 13b8a96, with the sizing of ``pinsize refine`` (doc/refinement.rst): all 21 corners, both ramps, and the mc bench with its 40 samples at tt, 27 C and 1.08 V. pga_core, pga_bias and pga have ``layout = ""``, so the run holds their schematic to every row as the items ROW/schematic, and every such item passes. The rows themselves stand in signoff/pending because the layout of pga is not drawn, so the extracted runs that sign-off needs do not exist. Against the earlier table (``signoff sim`` of each bench at commit afd49c2) only the noise row moved, by the gate-bias stand-ins, and CMRR and PSRR now come from the mismatch samples.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - corner of the worst
     - range over the corners
   * - gain_max (dB)
     - at least 18
     - 19.09
     - fs_hot_low
     - 19.09 to 20.02
   * - gain_min (dB)
     - at most 4
     - 2.47
     - sf_cold_low
     - 1.69 to 2.47
   * - monotonic
     - 1
     - 1
     - every corner
     - 1
   * - bandwidth (MHz)
     - at least 4
     - 5.00
     - sf_hot_nom
     - 5.00 to 5.23
   * - noise (nV/rtHz)
     - at most 40
     - 31.58
     - ff_hot_low
     - 26.64 to 31.58
   * - supply_current (uA)
     - at most 150
     - 121.78
     - fs_hot_nom
     - 82.56 to 121.78
   * - cmfb_phase_margin (deg)
     - at least 45
     - 80.82
     - sf_hot_nom
     - 80.82 to 97.47
   * - mc_yield
     - at least 0.95
     - 0.975 (39 of 40)
     - tt, 1.08 V
     - sample 18 leaves the common-mode window (58.6 mV); worst gain error 0.69 dB
   * - output_cm (mV)
     - at most 50
     - 24.79
     - fs_hot_low
     - 0.67 to 24.79
   * - output_thd (%)
     - at most 1
     - 0.69
     - ss_cold_low, code 4
     - 0.19 to 0.69; code 0 at most 0.45, code 7 at most 0.06
   * - startup
     - 1
     - 1
     - every corner and ramp
     - settled at most 10.9 us after a 1 us ramp (sf_cold_low), by the end of every 1 ms ramp
   * - vcm_ref (mV)
     - at most 20
     - 10.10
     - ff_cold_nom
     - 9.90 to 10.10
   * - cmrr (dB, stretch)
     - at least 40
     - 36.24
     - tt, 1.08 V, sample 30, code 0
     - 36.24 to 63.53 over the 40 samples, median 54.83; one sample under 40
   * - psrr (dB, stretch)
     - at least 40
     - 41.07
     - tt, 1.08 V, sample 30, code 3
     - 41.07 to 68.14 over the 40 samples, median 51.33
   * - bias_current (uA, stretch)
     - 9.5 to 10.5
     - 7.66 and 11.88
     - sf_cold_low, fs_hot_nom
     - 18 of the 21 corners outside; 9.53 at tt

By corner (worst code where the row picks one, and the worse vcm_ref load). The table is written by ``python3 doc/corner_table.py build/signoff/pga`` from the run folders of the sign-off run above. The last two columns are the amp bench's ratios of the differential gain to the output common mode's response, not CMRR and PSRR:

.. list-table::
   :header-rows: 1

   * - corner
     - gain_max dB
     - gain_min dB
     - bw MHz
     - noise nV/rtHz
     - idd uA
     - PM deg
     - vocm mV
     - THD %
     - vcm_ref mV
     - ibias uA
     - CM to CM dB
     - supply to CM dB
   * - tt
     - 19.87
     - 2.10
     - 5.13
     - 28.23
     - 99.16
     - 85.30
     - 2.25
     - 0.34
     - 10.10
     - 9.53
     - 16.39
     - 6.73
   * - tt_cold_low
     - 19.79
     - 2.14
     - 5.18
     - 26.70
     - 86.38
     - 86.56
     - 8.52
     - 0.61
     - 10.08
     - 8.11
     - 15.64
     - 12.51
   * - tt_cold_nom
     - 20.00
     - 2.21
     - 5.17
     - 26.74
     - 91.05
     - 82.77
     - 5.99
     - 0.46
     - 10.10
     - 8.68
     - 15.74
     - 11.05
   * - tt_hot_low
     - 19.29
     - 1.77
     - 5.08
     - 31.48
     - 111.30
     - 94.71
     - 19.04
     - 0.27
     - 10.08
     - 10.71
     - 17.81
     - 2.49
   * - tt_hot_nom
     - 19.57
     - 1.88
     - 5.04
     - 31.44
     - 116.48
     - 91.75
     - 4.20
     - 0.22
     - 10.09
     - 11.34
     - 18.16
     - 1.28
   * - ss_cold_low
     - 19.76
     - 2.22
     - 5.15
     - 26.66
     - 84.13
     - 87.30
     - 13.17
     - 0.69
     - 10.08
     - 7.80
     - 15.52
     - 13.13
   * - ss_cold_nom
     - 19.98
     - 2.25
     - 5.14
     - 26.66
     - 88.97
     - 82.75
     - 1.27
     - 0.52
     - 10.10
     - 8.39
     - 15.63
     - 12.20
   * - ss_hot_low
     - 19.26
     - 1.78
     - 5.05
     - 31.45
     - 109.12
     - 86.53
     - 24.11
     - 0.29
     - 10.08
     - 10.41
     - 17.10
     - 9.09
   * - ss_hot_nom
     - 19.57
     - 1.89
     - 5.01
     - 31.37
     - 114.42
     - 86.45
     - 9.62
     - 0.23
     - 10.09
     - 11.06
     - 17.45
     - 4.46
   * - ff_cold_low
     - 19.83
     - 2.13
     - 5.22
     - 26.74
     - 88.55
     - 88.74
     - 2.91
     - 0.53
     - 10.08
     - 8.40
     - 15.76
     - 8.24
   * - ff_cold_nom
     - 20.02
     - 2.22
     - 5.21
     - 26.81
     - 93.10
     - 90.18
     - 11.89
     - 0.40
     - 10.10
     - 8.96
     - 16.26
     - 3.40
   * - ff_hot_low
     - 19.26
     - 1.76
     - 5.13
     - 31.58
     - 113.92
     - 96.02
     - 12.45
     - 0.25
     - 10.08
     - 11.03
     - 18.04
     - 1.63
   * - ff_hot_nom
     - 19.55
     - 1.88
     - 5.09
     - 31.56
     - 119.00
     - 91.90
     - 2.62
     - 0.20
     - 10.09
     - 11.65
     - 18.13
     - 0.98
   * - sf_cold_low
     - 19.84
     - 2.47
     - 5.13
     - 26.77
     - 82.56
     - 87.42
     - 0.86
     - 0.63
     - 10.08
     - 7.66
     - 15.49
     - 12.88
   * - sf_cold_nom
     - 20.00
     - 2.37
     - 5.13
     - 26.81
     - 87.20
     - 82.70
     - 11.91
     - 0.51
     - 10.10
     - 8.23
     - 15.41
     - 12.11
   * - sf_hot_low
     - 19.37
     - 1.84
     - 5.03
     - 31.53
     - 107.63
     - 84.20
     - 12.33
     - 0.30
     - 10.08
     - 10.30
     - 16.93
     - 10.95
   * - sf_hot_nom
     - 19.59
     - 1.92
     - 5.00
     - 31.53
     - 112.52
     - 80.82
     - 0.67
     - 0.24
     - 10.09
     - 10.90
     - 16.94
     - 9.47
   * - fs_cold_low
     - 19.69
     - 2.06
     - 5.23
     - 26.64
     - 89.93
     - 95.50
     - 15.62
     - 0.53
     - 10.08
     - 8.50
     - 16.55
     - 3.55
   * - fs_cold_nom
     - 19.98
     - 2.17
     - 5.21
     - 26.65
     - 94.92
     - 92.87
     - 1.51
     - 0.40
     - 10.10
     - 9.11
     - 16.96
     - 1.96
   * - fs_hot_low
     - 19.09
     - 1.69
     - 5.15
     - 31.51
     - 115.90
     - 97.47
     - 24.79
     - 0.24
     - 10.08
     - 11.15
     - 18.15
     - 2.09
   * - fs_hot_nom
     - 19.52
     - 1.84
     - 5.10
     - 31.38
     - 121.78
     - 92.71
     - 7.44
     - 0.19
     - 10.09
     - 11.88
     - 18.42
     - 1.08

Cross-checks between runs:

- The gain of code 7 at tt is 19.868 dB in the amp bench and 19.868 dB in the noise bench (onoise over inoise, with the gate-bias stand-ins set), two separate analyses.
- The output common mode at tt is -2.25 mV in the amp bench and -2.25 mV in ``make oprun`` (doc/pga_oprun.rst), and the supply current 99.16 uA in both.
- Code 7's bandwidth at tt is 5.13 MHz against the model's output pole of 4.89 MHz (doc/first_pass.rst).

The output common mode follows a common-mode or supply input at 2 MHz almost freely (cm_to_cm_db 15.4 dB and supply_to_cm_db 0.98 dB at their worst corners), because the common-mode loop has little gain left there (its unity-gain frequency is 1.5 to 1.9 MHz). Mismatch turns that common-mode swing into a differential one, so CMRR is least at codes 0 and 3, the low-gain codes, in 31 of the 40 samples, and PSRR at code 3 in 28. CMRR misses 40 dB in one sample (sample 30, 36.24 dB at code 0), and PSRR meets it in all 40. Both rows stay listed in signoff/pending until they are measured on the extracted pga.

Bench times
-----------

Each bench on two cores (``taskset -c 0,1 signoff sim signoff/pga.toml BENCH --schematic``, all corners, with other simulations running on the remaining cores of the machine):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - seconds
   * - amp
     - 21
     - 43
   * - noise
     - 21
     - 5
   * - loop
     - 21
     - 50
   * - mc
     - 40 samples
     - 62
   * - bias
     - 21
     - 4
   * - startup
     - 21 corners x 2 ramps
     - 42
   * - dist
     - 21 corners
     - 202
