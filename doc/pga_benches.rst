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
     - gain_db_codeN (every code at 2 MHz), gain_max_db, gain_min_db, monotonic, bw_mhz, idd_ua, vocm_err_mv, cmrr_db, psrr_db
   * - noise
     - benches/noise/noise.sp
     - pga
     - irn_nv, onoise_nv, gain_db
   * - loop
     - ``python3 -m pinsize.loop`` (pinsize/loop.py)
     - pga
     - pm_deg, fu_mhz, t0_db, pm_deg_codeN
   * - mc
     - benches/mc/mc.sp, then ``python3 -m pinsize.figures mc``
     - pga
     - pass, gain_err_db, vocm_err_mv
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
   * - cmrr_db
     - least over the codes of the differential gain over the common-mode gain (output common mode per input common mode)
   * - psrr_db
     - least over the codes of the differential gain over the gain from the supply to the output common mode

A corner run has no mismatch, so the conversion of a common-mode or supply input into a differential output is zero by symmetry. cmrr_db and psrr_db therefore use the common-mode output, which is what the ADC's input common mode sees. A missing or doubled NAME_codeN line, or a value that is not a finite number, makes the post fail (tests/test_figures.py).

noise
-----

One .noise point at 2 MHz at code 7, referred to the differential input source. It is a bench of its own so that a fault planted on the input pair simulates only this bench. tests/test_noise_bench.py runs the same circuit at tt with ngspice's per-device noise summary and checks that the root-sum-square of every device's output noise, divided by the gain from the input pins, gives irn_nv within 3 %. In that run the largest input-referred terms per device are M1P and M1N (10.80 nV/rtHz each), M2P and M2N (8.34), M6 (6.65) and Rs (6.71).

The 800 kOhm gate-bias resistors of M1 are res_xhigh_po. The kit models that body as a voltage-dependent resistor, which ngspice simulates without thermal noise, so irn_nv reads about 5 % low. Replacing those two resistors by plain resistors of the same value in a scratch run moved irn_nv from 25.03 to 26.29 nV/rtHz at tt and from 28.60 to 29.92 nV/rtHz at ss, 85 C, 1.08 V. The row keeps about 10 nV/rtHz of margin either way. The gap is listed as misses:noise_xhigh_po.

loop
----

pinsize.loop reads the netlist that signoff gives the bench, flattens pga, moves the gates of the trim sinks M14P and M14N (every MOS with its gate on vfb and a diffusion on outp or outn) to a net of their own, and inserts a two-injection probe in the cut: a voltage source from vfb to the gates and a current source into vfb. MN5 of the OTA keeps its gate on vfb. For each of the eight codes the deck runs one AC sweep per injection (1 kHz to 1 GHz, 40 points a decade) and writes the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2). The phase margin is taken at the downward unity crossings of T, and the bench prints the least over the crossings and the codes. It fails when T never crosses unity, when its phase at 1 kHz is more than 45 deg from 0 (a swapped sense or positive feedback), or when the cut finds no vfb or no such gate (tests/test_loop.py).

Code 7 gives the least margin at every corner. Codes 7 and 3, and codes 4 and 0, give the same margin, because the rs switch carries no common-mode signal.

The loop is not second order: T0 is only 13.6 dB at tt, and the phase reaches -180 deg near 10 MHz. The cross-check (tests/test_loop.py, deck benches/loop/step.sp, tt, 27 C, 1.2 V, code 7) therefore fits a two-pole loop with the probe's fu, T0 and phase margin and compares its step response with a closed-loop transient: 100 nA steps into both outputs give 7.24 % overshoot of the output common mode, which the two-pole model turns into 79.2 deg, against 76.9 deg from the probe. The test allows 10 deg, so half or twice the margin, or a swapped sense, fails it.

mc
--

Per sample, the deck prints the gain of every code at 2 MHz and the output common mode of every code. pinsize.figures compares each gain with its typical value from doc/pga_gain_table.csv and prints pass = 1 when every code is within the gain window and every common mode within the common-mode window of VDD/2. The two windows (1 dB and 50 mV) are default conditions of cace/pga.yaml. It also prints the sample's worst gain error and common-mode error. A missing, short or garbled gain table makes the post fail, and the run with it (tests/test_figures.py).

The typical gain table is written by ``make gains``: a nominal amp run at tt, 27 C and 1.08 V (``signoff sim signoff/pga.toml amp --schematic --corner tt --at vdd=1.08``), read by ``pinsize gains``. Until the layout of the whole pga exists, that run is on the schematic, and the table says so in its header. signoff's rebuilt check holds the committed table to the one just built. A mismatch run cannot give its own nominal, because a run keeps one sample's mismatch throughout, and a faulted build cannot move the reference, because the table is committed.

bias
----

pga_bias alone, with ct held at VDD/2 by a source (it is the core's centre tap) and the other outputs unloaded, since their loads in the core are gates. ibias_ua is the drain current of MN3 (the 10 uA output) and tail_ua that of MP4 (the OTA tail), both read by device probes. vcm_ref_err_mv is printed twice, with 100 nA drawn from vcm_ref and with 100 nA pushed into it, so the row is judged on the worse of the two.

Device names change in an extracted netlist, so the two device probes will not work there. Before the layout of pga_bias is signed off, the bench must read the same currents another way, for example with replicas of MN3 and MP4 in the bench on the labelled inner nets vbn, vbp_ota and tail. This is listed in signoff/pending.

dist
----

One run per corner drives codes 7, 4 and 0 in turn with a differential 2 MHz sine. The first input comes from the small-signal gain, and two short transients (two periods each, the second one measured) rescale it from their own fundamental toward 0.15 V peak differential. A third transient of four periods is written out, and pinsize.thd takes its last two periods. The sine starts at the phase where the input coupling (2 pF into 800 kOhm) is already in its steady state, so its 1.6 us time constant needs no settling time.

pinsize.thd reads the output level vout_pk and the tone frequency from cace/pga.yaml, takes the harmonics from a Hann-weighted DFT over whole periods, and prints each code's fundamental, each code's THD over harmonics 2 to 10 and the worst of the three as thd_pct. If any fundamental ends more than 2 % from vout_pk, it prints no THD and exits non-zero, so the run fails. tests/test_thd.py holds it to synthetic tones (a second harmonic of 0.99 % and 1.01 %, a third harmonic, a fundamental 1.9 %, 2.1 % and 3 % off, missing and garbled waveforms, the worst pick in both orders) and to ngspice's own ``fourier`` on the same waveform (0.99985 % against 0.999846 %). On the sf_cold_low run, ``fourier`` of the bench's own waveforms gave 0.0628, 0.7744 and 1.7178 % against 0.0613, 0.7732 and 1.7182 % from pinsize.thd (codes 7, 4 and 0). An 8 us settling time and 500 points a period instead of 200 moved the THD by at most 0.2 % of its value.

The row is missed at code 0 at the eight cold corners (1.72 % worst, sf_cold_low). At that corner and code, node sp (the source of M1 and the drain of M6P) swings from 0.095 to 0.174 V, and M6P's vds minus vdsat reaches -7.3 mV at its current peak (vdsat 102 mV), so M6P enters triode there. M8P stays saturated (331 mV least) but copies M6P's gate voltage, so it expands. Code 4 keeps 20.6 mV and code 7 38.6 mV at the same corner. These device figures come from a scratch copy of the bench with device probes, whose THD equals the bench's.

startup
-------

The supply ramps from 0 V over the row's parameter ramp (1 us and 1 ms, passed as ``.param ramp``) with every node at 0 (``uic``, no operating point first), at code 7 with the inputs at VDD/2 following the supply. The transient stops 20 us after the ramp ends, and an operating point at full supply in the same run gives the reference values. settled is 1 when, at the end, the supply current (averaged over the last 2 us, because the trapezoidal method makes i(vdd) alternate by up to 0.5 % from step to step) is within 1 % of its operating-point value and the output common mode within 1 mV. The supply current carries every bias branch, and the bench reads only i(vdd), v(outp) and v(outn), so it needs no device name and runs after extraction as it does on the schematic.

On the schematic every corner settles, at most 11.2 us after a 1 us ramp (sf_cold_low) and by the end of every 1 ms ramp. tests/test_startup_bench.py removes the start-up branch (MS1 to MS3) from a copy of pga_bias with tests/faults/no_startup.patch and runs the bench at ss, 0 C, 1.08 V with the 1 us ramp: the copy prints settled = 0 (the supply current stays about 96 % low) and the clean design prints 1. Without the branch the block stays off at 15 of the 21 corners with the 1 us ramp and at 6 with the 1 ms ramp. At the six hot corners of tt, ff and fs it starts without the branch, so the bench cannot tell the branch is missing there.

Schematic-level results
-----------------------

From ``signoff sim signoff/pga.toml BENCH --schematic`` for each bench at commit f884eb8 (first-pass sizing; dist and startup with the files of 762b4bb and 2377576 on the same sizing), all 21 corners, and the mc bench with its 40 samples at tt, 27 C and 1.08 V. Every binding row but output_thd is met on the schematic. The rows still stand in signoff/pending because the layout of pga is not drawn, so the extracted runs that sign-off needs do not exist.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - corner of the worst
     - range over the corners
   * - gain_max (dB)
     - at least 18
     - 19.26
     - fs_hot_low
     - 19.26 to 20.48
   * - gain_min (dB)
     - at most 4
     - 3.35
     - sf_cold_low
     - 2.40 to 3.35
   * - monotonic
     - 1
     - 1
     - every corner
     - 1
   * - bandwidth (MHz)
     - at least 4
     - 5.10
     - sf_hot_nom
     - 5.10 to 5.30
   * - noise (nV/rtHz)
     - at most 40
     - 28.58
     - ss_hot_low
     - 23.38 to 28.58
   * - supply_current (uA)
     - at most 150
     - 121.78
     - fs_hot_nom
     - 82.56 to 121.78
   * - cmfb_phase_margin (deg)
     - at least 45
     - 70.86
     - sf_hot_nom
     - 70.86 to 88.02
   * - mc_yield
     - at least 0.95
     - 1 (40 of 40)
     - tt, 1.08 V
     - worst gain error 0.41 dB, common mode -10.6 to +39.7 mV
   * - output_cm (mV)
     - at most 50
     - 17.19
     - fs_hot_low
     - 0.21 to 17.19
   * - output_thd (%)
     - at most 1
     - 1.72 (missed)
     - sf_cold_low, code 0
     - code 0 0.40 to 1.72, over 1 % at the 8 cold corners; code 4 at most 0.78, code 7 at most 0.06
   * - startup
     - 1
     - 1
     - every corner and ramp
     - settled at most 11.2 us after a 1 us ramp (sf_cold_low), by the end of every 1 ms ramp
   * - vcm_ref (mV)
     - at most 20
     - 10.10
     - ff_cold_nom
     - 9.90 to 10.10
   * - cmrr (dB, stretch)
     - at least 40
     - 14.00
     - ss_cold_low
     - 14.00 to 19.58
   * - psrr (dB, stretch)
     - at least 40
     - 0.53
     - ff_hot_nom
     - 0.53 to 12.86
   * - bias_current (uA, stretch)
     - 10 within 10 %
     - 7.66 and 11.88
     - sf_cold_low, fs_hot_nom
     - -20 % to +25 % of 9.53 at tt

By corner (worst code where the row picks one, and the worse vcm_ref load):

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
     - vcm_ref mV
     - ibias uA
     - CMRR dB
     - PSRR dB
   * - tt
     - 20.31
     - 2.81
     - 5.22
     - 25.01
     - 99.15
     - 76.78
     - 3.46
     - 10.10
     - 9.53
     - 16.33
     - 6.28
   * - tt_cold_low
     - 20.16
     - 2.88
     - 5.26
     - 23.81
     - 86.39
     - 76.75
     - 5.74
     - 10.08
     - 8.11
     - 14.82
     - 12.04
   * - tt_cold_nom
     - 20.44
     - 2.92
     - 5.25
     - 23.60
     - 91.03
     - 73.45
     - 5.94
     - 10.10
     - 8.68
     - 15.34
     - 10.61
   * - tt_hot_low
     - 19.60
     - 2.52
     - 5.16
     - 28.42
     - 111.31
     - 85.84
     - 12.38
     - 10.08
     - 10.71
     - 18.02
     - 2.10
   * - tt_hot_nom
     - 20.02
     - 2.60
     - 5.13
     - 28.09
     - 116.47
     - 83.06
     - 0.21
     - 10.09
     - 11.34
     - 18.81
     - 0.92
   * - ss_cold_low
     - 20.11
     - 3.08
     - 5.25
     - 23.96
     - 84.17
     - 77.70
     - 6.83
     - 10.08
     - 7.80
     - 14.00
     - 12.86
   * - ss_cold_nom
     - 20.43
     - 3.04
     - 5.25
     - 23.70
     - 88.98
     - 73.42
     - 4.87
     - 10.10
     - 8.39
     - 14.55
     - 11.93
   * - ss_hot_low
     - 19.54
     - 2.58
     - 5.15
     - 28.58
     - 109.16
     - 76.78
     - 14.75
     - 10.08
     - 10.41
     - 16.54
     - 8.81
   * - ss_hot_nom
     - 20.01
     - 2.66
     - 5.12
     - 28.18
     - 114.45
     - 78.33
     - 2.38
     - 10.09
     - 11.06
     - 17.33
     - 4.13
   * - ff_cold_low
     - 20.23
     - 2.80
     - 5.27
     - 23.64
     - 88.52
     - 79.28
     - 4.20
     - 10.08
     - 8.40
     - 15.71
     - 7.61
   * - ff_cold_nom
     - 20.47
     - 2.85
     - 5.26
     - 23.49
     - 93.05
     - 81.94
     - 7.51
     - 10.10
     - 8.96
     - 16.67
     - 2.81
   * - ff_hot_low
     - 19.56
     - 2.46
     - 5.18
     - 28.40
     - 113.89
     - 86.15
     - 8.77
     - 10.08
     - 11.03
     - 19.11
     - 1.17
   * - ff_hot_nom
     - 19.97
     - 2.55
     - 5.15
     - 28.08
     - 118.96
     - 82.38
     - 3.81
     - 10.09
     - 11.65
     - 19.58
     - 0.53
   * - sf_cold_low
     - 20.28
     - 3.35
     - 5.22
     - 24.00
     - 82.56
     - 77.44
     - 1.51
     - 10.08
     - 7.66
     - 14.26
     - 12.68
   * - sf_cold_nom
     - 20.48
     - 3.14
     - 5.22
     - 23.81
     - 87.18
     - 72.97
     - 11.40
     - 10.10
     - 8.23
     - 14.60
     - 11.82
   * - sf_hot_low
     - 19.79
     - 2.62
     - 5.12
     - 28.52
     - 107.63
     - 73.53
     - 6.25
     - 10.08
     - 10.30
     - 16.76
     - 10.68
   * - sf_hot_nom
     - 20.08
     - 2.67
     - 5.10
     - 28.28
     - 112.50
     - 70.86
     - 4.41
     - 10.09
     - 10.90
     - 17.13
     - 9.13
   * - fs_cold_low
     - 19.95
     - 2.75
     - 5.30
     - 23.68
     - 89.95
     - 87.35
     - 12.07
     - 10.08
     - 8.50
     - 16.20
     - 2.97
   * - fs_cold_nom
     - 20.38
     - 2.84
     - 5.29
     - 23.37
     - 94.92
     - 84.89
     - 2.08
     - 10.10
     - 9.11
     - 17.12
     - 1.49
   * - fs_hot_low
     - 19.26
     - 2.40
     - 5.23
     - 28.44
     - 115.91
     - 88.02
     - 17.19
     - 10.08
     - 11.15
     - 18.76
     - 1.65
   * - fs_hot_nom
     - 19.90
     - 2.54
     - 5.18
     - 27.90
     - 121.78
     - 83.83
     - 2.03
     - 10.09
     - 11.88
     - 19.55
     - 0.69

Cross-checks between runs:

- The gain of code 7 at tt is 20.311 dB in the amp bench and 20.311 dB in the noise bench (onoise over inoise), two separate analyses.
- The output common mode at tt is -3.46 mV in the amp bench and -3.5 mV in ``make oprun`` (doc/pga_oprun.rst), and the supply current 99.15 uA against 99.2 uA.
- Code 7's bandwidth at tt is 5.22 MHz against the first pass's output pole of 5.0 MHz (doc/first_pass.rst).

The stretch rows CMRR and PSRR are far from 40 dB. At 2 MHz the common-mode loop has little gain left (its unity-gain frequency is 1.9 to 2.1 MHz), so it does little to hold the output common mode against a common-mode or supply input there. We have not yet traced which devices carry the supply to the outputs. PSRR is least at the fast and hot corners and at code 0, where the differential gain is smallest. Both rows stay in signoff/pending with these figures.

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
