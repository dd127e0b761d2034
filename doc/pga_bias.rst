pga_bias, bias and common-mode block
====================================

pga_bias holds the current reference of the PGA, its bias lines, the common-mode references and the CMFB amplifier. It takes about 32.7 uA at tt and 1.2 V (32.4 uA from vdd and 0.3 uA from ct in the operating-point run below). The whole pga draws 104.6 uA at tt and 1.2 V in the CMFB loop run and in ``python3 -m pinsize.cli oprun``, against 101.9 uA before the level shift of the CMFB amplifier was added.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - vbp
     - out
     - gate line of pfet_01v8_lvt sources of L = 1 um, 5 uA a 5 um finger (M2 in pga_gm, M12 in pga_core)
   * - vbi
     - out
     - DC gate bias of the input devices M1, through the 800 kOhm resistors of pga_core; no DC load
   * - vfb
     - out
     - CMFB output, gates of the nfet_01v8 trim sinks M14; a 5/1 finger carries 0.5 uA with the output common mode at VDD/2
   * - ct
     - in
     - centre tap of the fixed load pair, at the output common mode
   * - vcm_ref
     - out
     - VDD/2 for the channel filter, from its own string, unbuffered; DC load at most 100 nA drawn or pushed (gate inputs). The first pass taps the string at 100 kOhm, and the bias bench holds vcm_ref within 20 mV of VDD/2 under that load (doc/pga_benches.rst)
   * - vdd, vss
     - supply
     - 1.08 to 1.2 V; vss is also the substrate

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - fingers or units
     - role
   * - MP1, MP2
     - pfet_01v8_lvt
     - 5 / 1
     - 1 each
     - reference mirror; MP1 is the vbp diode, 5 uA
   * - MN1
     - nfet_01v8
     - 5 / 2
     - 1
     - reference diode on vbn, 5 uA
   * - MN2
     - nfet_01v8
     - 40 / 2
     - 8
     - K = 8 device over the reference resistor
   * - RR1 to RR18
     - res_high_po
     - 1.41 / 3.2
     - 18 in series
     - reference resistor, 18.27 kOhm at tt
   * - MS1
     - nfet_01v8
     - 5 / 0.5
     - 1
     - start-up kick from vbp to vbn, gate su
   * - MS2
     - pfet_01v8
     - 0.42 / 2
     - 1
     - start-up pull-up of su, gate vbn
   * - MS3
     - nfet_01v8
     - 5 / 1
     - 1
     - start-up pull-down of su, gate vbn
   * - MN3
     - nfet_01v8
     - 10 / 2
     - 2
     - 10 uA output (ibias), mirrors MN1
   * - MP3
     - pfet_01v8_lvt
     - 80 / 2
     - 16
     - vbp_ota source, 0.625 uA a finger
   * - MP8
     - pfet_01v8_lvt
     - 80 / 1
     - 16
     - copy of the OTA input device, puts MP3 at the drain voltage of MP4
   * - MP4
     - pfet_01v8_lvt
     - 60 / 2
     - 12
     - OTA tail, 7.5 uA
   * - MP6, MP7
     - pfet_01v8_lvt
     - 30 / 1
     - 6 each
     - OTA input pair (MP6 on ctdiv, MP7 on vq), n-well on tail
   * - MN6
     - nfet_01v8
     - 25 / 1
     - 5
     - load of MP6, drain da, gate oa, 5 uA at balance
   * - MN5
     - nfet_01v8
     - 10 / 1
     - 2
     - vfb load, drain db, gate vfb, 1 uA at balance
   * - MN7
     - nfet_01v8
     - 20 / 1
     - 4
     - mirror of MN6 into db, 4 uA at balance
   * - MP9, MP10
     - pfet_01v8_lvt
     - 10 / 2
     - 2 each
     - level-shift sources on vbp_ota, 1.25 uA into oa (MP9) and vfb (MP10)
   * - RA1 to RA10, RB1 to RB10
     - res_high_po
     - 0.69 / 42.5
     - 10 in series each
     - level-shift strings from oa to da and from vfb to db, the RV unit, 202 kOhm at tt
   * - MP5A, MP5B
     - pfet_01v8_lvt
     - 5 / 1
     - 1 each
     - stacked on vbp, feed of the vbi replica
   * - MN4
     - nfet_01v8_lvt
     - 5 / 0.5
     - 1
     - diode replica of one M1 finger, output vbi
   * - RV1 to RV4
     - res_high_po
     - 0.69 / 42.5
     - 4 in series
     - replica source resistor, 82 kOhm at tt
   * - RC1 to RC4
     - res_xhigh_po
     - 0.35 / 13.59
     - 4 in series
     - vcm_ref string, 100 kOhm a unit at the tap's worst corner
   * - RQ1 to RQ4
     - res_xhigh_po
     - 0.35 / 135
     - 4 in series
     - VDD/4 string for the OTA (vq), 996 kOhm a unit
   * - RD1, RD2
     - res_xhigh_po
     - 0.35 / 135
     - 2 in series each
     - sense divider from ct to ctdiv and from ctdiv to vss, same unit as RQ
   * - CD1
     - cap_mim_m3_1
     - 9.8 / 9.8
     - 1
     - lag network, from ct to ctdiv, 0.20 pF
   * - CD2
     - cap_mim_m3_1
     - 18.7 / 18.7
     - 1
     - lag network, from ctdiv to vss, 0.71 pF

Every transistor is drawn as single fingers of 5 um, the width of the gm/ID tables, except MS2. MS2 must pass only a leakage-sized current once the reference runs, so it is a single 0.42 um wide, 2 um long pfet_01v8 (the rule minimum width).

Current reference
~~~~~~~~~~~~~~~~~

MP1 and MP2 carry the two 5 uA branches. MN1 is the diode of the nMOS line vbn, and MN2 has eight times its width with the reference resistor in its source. The loop sets the voltage across the resistor to the difference of the gate-source voltages of MN1 and MN2 at equal current:

.. math::

   I R = V_{GS}(MN1) - V_{GS}(MN2), \qquad \text{in weak inversion}\; I R = U_T \ln K = 54\ \text{mV at 27 C}\ (K = 8).

The bulk of MN2 is on vss, and in weak inversion the source term of the EKV model makes the drop independent of the slope factor. MN1 and MN2 run in moderate inversion at 5 uA in 5/2 um fingers, so the drop is larger than the weak-inversion figure. In the tt operating-point run the resistor carries 5.21 uA with 89.9 mV across it, and the resistor is 17 units of the pga_gm unit (1.015 kOhm at tt, 17.25 kOhm in all). The nMOS devices have L = 2 um to halve the DIBL of MN2, which otherwise moves the drop with the supply. The pMOS devices stay at L = 1 um because vbp is defined for L = 1 um fingers.

The current rises with temperature (weak inversion gives a PTAT current, and res_high_po rises only 3.7 % from 0 to 85 C), which sets most of the spread in the results below.

Start-up
~~~~~~~~

With no current, vbn is at 0 V. MS2 then pulls su high, and MS1 pulls current from vbp into vbn, which turns on the pMOS mirror and lifts vbn. Once vbn is up, MS3 holds su at 0 V, MS1 is off with a negative gate-source voltage, and MS2 is a pfet_01v8 at a gate-source voltage of VDD minus vbn, below its threshold. MS2 is the only path from vdd in the start-up branch. Without MS1 the core stays off at ss, 0 C, 1.08 V (0.17 nA after a 1 us ramp, same deck with XMS1 removed), so the branch is needed.

Bias lines
~~~~~~~~~~

- vbp is the gate of MP1, a 5/1 pfet_01v8_lvt diode at 5 uA, so each 5/1 finger on vbp carries 5 uA.
- vbn feeds MN3, two MN1 fingers, which carries the 10 uA output (ibias) from vdd through MP3.
- vbp_ota is the gate of MP3 (16 fingers of 5/2, 0.625 uA a finger). MP4 (12 fingers) gives the OTA its 7.5 uA tail, and MP9 and MP10 (2 fingers each) give the level-shift strings 1.25 uA each. MP8 is a copy of the OTA input devices at their current per finger (16 fingers at 10 uA against 6 fingers at 3.75 uA), with its gate on vq and its n-well on its source. It holds the drain of MP3 at the tail voltage of the OTA, so MP4 copies MP3 at the same drain-source voltage and the tail follows ibias at low supply.
- The low density on vbp_ota keeps the saturation voltage of MP4 small at sf, 0 C, 1.08 V, where the tail has the least headroom. MP3, MP4, MP9 and MP10 are 2 um long because MP8 leaves saturation at hot corners with a fast pMOS. MP3 then sits at a lower drain-source voltage than MP4, and the longer devices keep the tail within a few percent of ibias/2 in spite of it.
- vbi comes from MN4, a diode copy of one M1 finger (nfet_01v8_lvt 5/0.5 um, bulk on vss like M1). MP5A and MP5B are two vbp fingers in series, about half of 5 uA (2.22 uA at tt). RV is a res_high_po string of 82 kOhm, so the source of MN4 sits at 0.183 V at tt. Because RV and the reference resistor are both res_high_po, this voltage follows only the ratio of the two resistors and the PTAT current, not the resistor corner.

Common-mode references and sense divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- vcm_ref is the middle tap of RC1 to RC4, four res_xhigh_po units, each at most 100 kOhm at its worst corner. Its source resistance is one unit.
- vq = VDD/4 is the lowest tap of RQ1 to RQ4, four units of 996 kOhm (0.30 uA). A load on vcm_ref cannot move vq.
- RD1 and RD2 are two RQ units in series each, so ctdiv = ct/2 to the ratio of matched units. They draw 0.15 uA from ct, that is 0.075 uA from each output.
- CD1 and CD2 make the divider a lag network. With R the resistance of each arm (about 2 MOhm), C1 = CD1 and C2 = CD2 plus the gate of MP6,

  .. math::

     \frac{v_{ctdiv}}{v_{ct}} = \frac{1 + sRC_1}{2 + sR(C_1 + C_2)},

  which is 1/2 at DC and C1/(C1 + C2) above the zero 1/(2 pi R C1). The first pass puts the zero at 400 kHz, about a quarter of the loop's unity-gain frequency, and the gain above it at 0.4 of the DC gain, with a pole at 160 kHz: CD1 is 0.20 pF and CD2 0.71 pF (with 0.08 pF of gate). The loop therefore keeps its full gain at DC, where it sets the output common mode, and crosses unity with 0.4 of it.

CMFB amplifier
~~~~~~~~~~~~~~

MP6 and MP7 share the 7.5 uA tail and work at an input common mode of VDD/4. MP6 drives node da, where the load MN6 (5 fingers) sinks its current. MP7 drives node db, where MN5 (2 fingers) and MN7 (4 fingers, a copy of MN6) share it. The gates of the loads do not sit on their drains. Each gate is lifted above its drain by a level shift:

- MP9 pushes 1.25 uA into oa, the gate of MN6 and MN7, and RA1 to RA10 carry it down to da;
- MP10 pushes 1.25 uA into vfb, the gate of MN5 and the output, and RB1 to RB10 carry it down to db.

The gates draw no current, so the whole 1.25 uA flows through each string and the drains sit 253 mV below the gates at tt by the first pass (shift_mv in design/pga_bias/sizing.toml). The strings are the RV unit of res_high_po, and the source current follows the reference, so the drop is set by the ratio to the reference resistor and the PTAT current. It rises with temperature, where the pair has the least drain headroom. At DC each gate still follows its drain, so MN5 and MN6 behave as diodes with the drain moved down.

At balance MN6 carries the 3.75 uA of MP6 plus the 1.25 uA of its string, 5 uA or 1 uA a finger. MN7 copies 4/5 of it, 4 uA, and MN5 takes the rest of the 5 uA arriving at db, 1 uA or 0.5 uA a finger. A 5/1 finger on vfb therefore carries 0.5 uA, and M14 of pga_core (6 fingers a side) carries 3 uA.

With alpha = 4/5 the fraction of the MN6 current that MN7 subtracts at db, the gain from ctdiv to vfb is

.. math::

   A = \frac{g_{m,pair}}{2\, g_{m,MN5}} (1 + \alpha).

Against the first sizing (5 uA tail, alpha = 3/5, MN5 at 1.5 uA) the pair has 1.5 times the transconductance, 1 + alpha is 1.125 times larger and MN5 has 2/3 of its transconductance, so A and the loop gain are 2.5 times (8 dB) higher. An increase of the output common mode lifts ctdiv, so MP7 and MN5 carry more and MN7 less, vfb rises and M14 pulls the outputs down.

The lower transconductance of MN5 lowers the pole at vfb, where the gates of M14 sit, and the higher gain raises the unity-gain frequency towards it. The lag network of the sense divider (above) holds the unity-gain frequency near where it was, so the margin stays above 60 deg.

Why the loads are level-shifted
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the previous sizing the drains of the pair sat on nMOS diodes, at the voltage of vfb, which the port definition fixes at the gate voltage of a 5/1 nfet_01v8 at 0.5 uA (0.48 to 0.59 V in build/pga_bias/study/op.csv of the operating-point run below). The gate of the pair is at VDD/4 (0.27 V at 1.08 V), and the source-gate voltage of the pair is lowest with a fast pMOS at 85 C, where the pair lost its saturation. ``python3 -m pinsize.cli oprun`` on that sizing gave vds minus vdsat of -105 mV on MP7 at fs, 85 C, 1.08 V and 7 mV or less at three more corners, and the common mode reached 43.5 mV above VDD/2 there. At the other end, the tail had only 25 mV at sf, 0 C, 1.08 V.

The level shift moves the drains about a quarter volt below the gates of the loads, which gives the pair its drain headroom at the fast, hot corners and still leaves the loads theirs at the slow ones. The pair's low gm/ID of 15 /V keeps its source-gate voltage low, which gives the tail its headroom at sf, 0 C, 1.08 V, and the tail line runs at the low density above. The strings carry no capacitor.

The price is 2.5 uA for the two strings.

Results
-------

The subsections up to the start-up of the whole pga are runs of the sizing of commit 7c50b69, before the CMFB amplifier got its present gain (OTA tail 5 uA, alpha = 3/5, MN5 at 1.5 uA, a sense divider of one unit an arm and no lag network). The reference, the start-up branch and the bias lines other than the OTA tail are the same now; the OTA's own figures are not. The last two subsections are of the present design.

Every run of those studies uses the netlist that benches/bias_study/run.py writes from design/pga_bias/sizing.toml into build/pga_bias/pga_bias.spice with pinsize.netlist.subckt, and runs the 21 corners of the locked sign-off list, at most three ngspice processes at a time, one thread each. The benches of the whole pga include design/pga_gm/pga_gm.spice and design/pga_core/pga_core.spice as ``pinsize views`` writes them from design/pga/sizing.toml (M14 of 6 fingers). Tables are written to build/pga_bias/study/.

Operating points of the whole pga
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m pinsize.cli oprun --workers 3`` passes, with 0 of 5712 points failing (every gain code at all 21 corners). Its figures for pga_bias:

- the smallest saturation margin in the block is 55.2 mV (MP5B, fs, 85 C, 1.08 V, unchanged by this work);
- the OTA devices keep at least 74.2 mV (MP3, sf, 0 C, 1.08 V), the pair at least 138.8 mV (MP6, fs, 85 C, 1.08 V) and the loads at least 118.8 mV (MN7, ff, 85 C, 1.2 V);
- the output common mode is 0.24 mV above VDD/2 at tt, and M14 carries 3.04 to 5.35 uA;
- the OTA tail is 5.11 uA at tt and between 0.500 and 0.521 of ibias elsewhere.

``python3 -m pinsize.cli opcheck --workers 3`` passes on the same netlists with 1243 comparisons, among them MP9 and MP10. MP8 is left out as a copy.

Operating point of the block, ibias and the start-up branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck benches/bias_study/op.sp (ct held at VDD/2 by a source), command ``python3 benches/bias_study/run.py op``.

.. list-table::
   :header-rows: 1

   * - corner
     - ibias (uA)
     - reference branch MP1 (uA)
     - OTA tail (uA)
     - vbi replica (uA)
     - replica source (V)
     - level shift, oa to da (V)
     - start-up branch (nA)
     - block supply current (uA)
   * - tt
     - 10.20
     - 5.21
     - 5.11
     - 2.22
     - 0.183
     - 0.241
     - 0.015
     - 32.4
   * - tt_cold_low
     - 8.67
     - 4.65
     - 4.34
     - 1.93
     - 0.156
     - 0.204
     - 5e-05
     - 28.0
   * - tt_cold_nom
     - 9.29
     - 4.80
     - 4.65
     - 2.02
     - 0.164
     - 0.218
     - 0.002
     - 29.7
   * - tt_hot_low
     - 11.43
     - 5.90
     - 5.75
     - 2.52
     - 0.214
     - 0.278
     - 0.026
     - 36.0
   * - tt_hot_nom
     - 12.12
     - 6.07
     - 6.13
     - 2.64
     - 0.224
     - 0.296
     - 0.32
     - 38.0
   * - ss_cold_low
     - 8.36
     - 4.61
     - 4.18
     - 1.88
     - 0.150
     - 0.199
     - 1.9e-05
     - 27.3
   * - ss_cold_nom
     - 8.99
     - 4.77
     - 4.50
     - 1.98
     - 0.158
     - 0.211
     - 0.00082
     - 29.1
   * - ss_hot_low
     - 11.13
     - 5.88
     - 5.57
     - 2.47
     - 0.206
     - 0.268
     - 0.011
     - 35.2
   * - ss_hot_nom
     - 11.84
     - 6.05
     - 5.93
     - 2.59
     - 0.216
     - 0.285
     - 0.16
     - 37.3
   * - ff_cold_low
     - 8.98
     - 4.69
     - 4.50
     - 1.98
     - 0.163
     - 0.212
     - 0.00013
     - 28.7
   * - ff_cold_nom
     - 9.58
     - 4.83
     - 4.81
     - 2.07
     - 0.171
     - 0.227
     - 0.0047
     - 30.4
   * - ff_hot_low
     - 11.77
     - 5.94
     - 6.01
     - 2.58
     - 0.222
     - 0.293
     - 0.057
     - 36.9
   * - ff_hot_nom
     - 12.44
     - 6.09
     - 6.39
     - 2.69
     - 0.232
     - 0.312
     - 0.62
     - 38.9
   * - sf_cold_low
     - 8.21
     - 4.53
     - 4.11
     - 1.84
     - 0.149
     - 0.206
     - 2e-05
     - 26.9
   * - sf_cold_nom
     - 8.82
     - 4.69
     - 4.41
     - 1.93
     - 0.157
     - 0.214
     - 0.00085
     - 28.6
   * - sf_hot_low
     - 11.02
     - 5.80
     - 5.52
     - 2.45
     - 0.208
     - 0.273
     - 0.014
     - 34.9
   * - sf_hot_nom
     - 11.66
     - 5.96
     - 5.84
     - 2.55
     - 0.216
     - 0.288
     - 0.18
     - 36.8
   * - fs_cold_low
     - 9.08
     - 4.75
     - 4.57
     - 2.01
     - 0.163
     - 0.209
     - 0.00012
     - 29.0
   * - fs_cold_nom
     - 9.74
     - 4.91
     - 4.93
     - 2.12
     - 0.172
     - 0.227
     - 0.0046
     - 31.0
   * - fs_hot_low
     - 11.88
     - 6.01
     - 6.16
     - 2.59
     - 0.220
     - 0.293
     - 0.049
     - 37.4
   * - fs_hot_nom
     - 12.68
     - 6.20
     - 6.61
     - 2.75
     - 0.233
     - 0.315
     - 0.55
     - 39.7

ibias runs from 8.21 uA (sf, 0 C, 1.08 V) to 12.68 uA (fs, 85 C, 1.2 V) against 10.20 uA at tt, that is +24.4 % and -19.5 %, a spread of 44 % of the tt value. The stretch goal of 10 % is not met. Temperature takes +31 % of it (tt, 1.2 V, 0 to 85 C), the supply 6 to 7 % (1.08 against 1.2 V), and process about 5 % either way. The start-up branch draws at most 0.62 nA (ff, 85 C, 1.2 V).

Saturation margins
~~~~~~~~~~~~~~~~~~

The same run, vds minus vdsat of every device that must be saturated. MS1, MS2 and MS3 (start-up, off or in the linear region by design), MP5A (upper half of the vbi feed stack) and MP8 (in the linear region where the tail has headroom, at hot and fast corners) are left out.

.. list-table::
   :header-rows: 1

   * - device
     - ss, 0 C, 1.08 V (mV)
     - worst of 21 corners (mV)
     - worst corner
   * - MP1
     - 597.1
     - 194.9
     - fs_hot_low
   * - MP2
     - 227.4
     - 136.7
     - fs_hot_low
   * - MN1
     - 589.3
     - 476.4
     - sf_hot_low
   * - MN2
     - 193.1
     - 145.3
     - sf_cold_low
   * - MN3
     - 323.9
     - 271.1
     - sf_cold_low
   * - MP3
     - 122.2
     - 74.2
     - sf_cold_low
   * - MP5B
     - 201.3
     - 55.2
     - fs_hot_low
   * - MN4
     - 510.5
     - 395.7
     - sf_hot_low
   * - MP4
     - 123.2
     - 75.1
     - sf_cold_low
   * - MP6
     - 406.0
     - 129.1
     - fs_hot_low
   * - MP7
     - 422.4
     - 149.1
     - fs_hot_low
   * - MN5
     - 333.1
     - 124.6
     - ff_hot_nom
   * - MN6
     - 346.3
     - 139.8
     - ff_hot_nom
   * - MN7
     - 329.9
     - 119.5
     - ff_hot_nom
   * - MP9
     - 397.6
     - 364.6
     - fs_cold_low
   * - MP10
     - 413.6
     - 380.4
     - fs_cold_low

The smallest margin is 55.2 mV (MP5B at fs, 85 C, 1.08 V). Every device of the CMFB amplifier keeps at least 74.2 mV (MP3, sf, 0 C, 1.08 V).

OTA tail current
~~~~~~~~~~~~~~~~

Deck benches/bias_study/op.sp at tt and 27 C, command ``python3 benches/bias_study/run.py tail``. The design value is 5 uA.

.. list-table::
   :header-rows: 1

   * - supply
     - ibias (uA)
     - tail (uA)
     - tail against 5 uA
     - tail / ibias
   * - 1.2 V
     - 10.20
     - 5.109
     - +2.2 %
     - 0.501
   * - 1.08 V
     - 9.56
     - 4.789
     - -4.2 %
     - 0.501

Start-up of the block
~~~~~~~~~~~~~~~~~~~~~

Deck benches/bias_study/startup.sp, command ``python3 benches/bias_study/run.py startup``. The supply is a PWL ramp from 0 V over 1 us or 1 ms, with ct following VDD/2 from a controlled source, every node at 0 V at the start (``tran ... uic``), and 50 us of settling after the ramp. The reference starts at every corner for both ramps and ends within 1 % of the operating-point ibias (42 of 42 ramps). The kick current of MS1 peaks at 0.26 to 1.27 uA with the 1 us ramp. With the 1 ms ramp the core follows the supply up through its own leakage and MS1 passes at most 0.8 nA.

.. list-table::
   :header-rows: 1

   * - corner
     - ibias, .op (uA)
     - 1 us ramp: ibias at end (uA)
     - 1 us ramp: half of ibias at (us)
     - 1 ms ramp: ibias at end (uA)
     - 1 ms ramp: half of ibias at (us)
     - start-up branch at .op (nA)
   * - tt
     - 10.20
     - 10.20
     - 1.20
     - 10.20
     - 635
     - 0.0147
   * - tt_cold_low
     - 8.67
     - 8.67
     - 2.14
     - 8.67
     - 796
     - 0.0000
   * - tt_cold_nom
     - 9.29
     - 9.29
     - 1.32
     - 9.29
     - 720
     - 0.0020
   * - tt_hot_low
     - 11.43
     - 11.43
     - 1.18
     - 11.43
     - 683
     - 0.0260
   * - tt_hot_nom
     - 12.12
     - 12.12
     - 1.07
     - 12.12
     - 624
     - 0.3228
   * - ss_cold_low
     - 8.36
     - 8.36
     - 2.31
     - 8.36
     - 801
     - 0.0000
   * - ss_cold_nom
     - 8.99
     - 8.99
     - 1.42
     - 8.99
     - 727
     - 0.0008
   * - ss_hot_low
     - 11.13
     - 11.13
     - 1.22
     - 11.13
     - 699
     - 0.0111
   * - ss_hot_nom
     - 11.84
     - 11.84
     - 1.09
     - 11.84
     - 639
     - 0.1551
   * - ff_cold_low
     - 8.98
     - 8.98
     - 1.99
     - 8.98
     - 692
     - 0.0001
   * - ff_cold_nom
     - 9.58
     - 9.58
     - 1.25
     - 9.58
     - 647
     - 0.0047
   * - ff_hot_low
     - 11.77
     - 11.77
     - 1.16
     - 11.77
     - 671
     - 0.0568
   * - ff_hot_nom
     - 12.44
     - 12.44
     - 1.04
     - 12.44
     - 614
     - 0.6198
   * - sf_cold_low
     - 8.21
     - 8.21
     - 2.50
     - 8.21
     - 805
     - 0.0000
   * - sf_cold_nom
     - 8.82
     - 8.82
     - 1.38
     - 8.82
     - 730
     - 0.0008
   * - sf_hot_low
     - 11.02
     - 11.02
     - 1.22
     - 11.02
     - 693
     - 0.0135
   * - sf_hot_nom
     - 11.66
     - 11.66
     - 1.09
     - 11.66
     - 633
     - 0.1832
   * - fs_cold_low
     - 9.08
     - 9.08
     - 2.05
     - 9.08
     - 727
     - 0.0001
   * - fs_cold_nom
     - 9.74
     - 9.74
     - 1.25
     - 9.74
     - 665
     - 0.0046
   * - fs_hot_low
     - 11.88
     - 11.88
     - 1.20
     - 11.88
     - 713
     - 0.0488
   * - fs_hot_nom
     - 12.68
     - 12.68
     - 1.06
     - 12.68
     - 653
     - 0.5458

Start-up of the whole pga
~~~~~~~~~~~~~~~~~~~~~~~~~

Deck benches/bias_study/startup_pga.sp, command ``python3 benches/bias_study/run.py startup_pga`` (after the op study). It holds pga_core and pga_bias at code 7 with the inputs following VDD/2, the same ramps and 50 us of settling. Every one of the 42 ramps ends with ibias within 1 % of its operating point and the output common mode within 1 mV of the closed-loop operating point of the loop run below, so the CMFB loop comes up with the reference. Since the cmfb study was retired, the startup_pga study takes that operating point from an operating-point run of the whole pga at code 7, which it makes at each corner in build/pga_bias/study/startup_pga/CORNER_op/.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 us ramp: half of ibias at (us)
     - 1 us ramp: common mode at end (mV)
     - 1 ms ramp: half of ibias at (us)
     - 1 ms ramp: common mode at end (mV)
     - closed loop, .op (mV)
   * - tt
     - 1.23
     - 0.2
     - 671
     - 0.2
     - 0.2
   * - tt_cold_low
     - 1.97
     - 9.6
     - 776
     - 9.6
     - 9.6
   * - tt_cold_nom
     - 1.36
     - -2.3
     - 703
     - -2.3
     - -2.3
   * - tt_hot_low
     - 1.19
     - 16.6
     - 683
     - 16.6
     - 16.6
   * - tt_hot_nom
     - 1.08
     - 3.8
     - 624
     - 3.8
     - 3.8
   * - ss_cold_low
     - 2.43
     - 10.4
     - 810
     - 10.4
     - 10.4
   * - ss_cold_nom
     - 1.47
     - -1.6
     - 736
     - -1.6
     - -1.6
   * - ss_hot_low
     - 1.24
     - 18.6
     - 699
     - 18.6
     - 18.6
   * - ss_hot_nom
     - 1.11
     - 6.0
     - 639
     - 6.0
     - 6.0
   * - ff_cold_low
     - 1.68
     - 8.4
     - 786
     - 8.4
     - 8.4
   * - ff_cold_nom
     - 1.28
     - -3.5
     - 735
     - -3.5
     - -3.5
   * - ff_hot_low
     - 1.17
     - 13.4
     - 671
     - 13.4
     - 13.4
   * - ff_hot_nom
     - 1.06
     - 0.7
     - 614
     - 0.7
     - 0.7
   * - sf_cold_low
     - 3.61
     - 2.3
     - 852
     - 2.3
     - 2.3
   * - sf_cold_nom
     - 1.61
     - -7.7
     - 774
     - -7.7
     - -7.7
   * - sf_hot_low
     - 1.27
     - 10.3
     - 693
     - 10.3
     - 10.3
   * - sf_hot_nom
     - 1.14
     - -0.4
     - 633
     - -0.4
     - -0.4
   * - fs_cold_low
     - 1.56
     - 16.2
     - 727
     - 16.2
     - 16.2
   * - fs_cold_nom
     - 1.30
     - 1.6
     - 665
     - 1.6
     - 1.6
   * - fs_hot_low
     - 1.20
     - 21.9
     - 713
     - 21.9
     - 21.9
   * - fs_hot_nom
     - 1.08
     - 6.1
     - 653
     - 6.1
     - 6.1

CMFB loop of the whole pga
~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench (pinsize/loop.py, doc/pga_benches.rst) cuts the loop at the gates of M14 in the extracted pga, with 2 pF on each output, and reads the phase margin, the unity-gain frequency and the loop gain at 1 kHz at every corner and code. Code 7 gives the least margin. The figures are from the sign-off run of the two-core clean-clone .ci/run of commit 18d4bdb:

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain at 1 kHz (dB)
     - unity-gain frequency (MHz)
     - phase margin (deg)
   * - tt
     - 18.7
     - 1.39
     - 66.7
   * - sf, 0 C, 1.2 V (least margin)
     - 18.5
     - 1.36
     - 61.6
   * - fs, 85 C, 1.08 V (least gain)
     - 17.1
     - 1.43
     - 82.3
   * - every corner
     - 17.1 to 19.0
     - 1.28 to 1.56
     - 61.6 to 82.3

With the first sizing of the OTA the loop bench gave 9.4 to 11.3 dB at 1 kHz and 1.5 to 1.9 MHz on the schematic (commit 7c50b69), and a least margin of 79.2 deg on the extracted pga. The lag network holds the unity-gain frequency near where it was while the gain below it rose by 8 dB.

The output common mode without mismatch (amp bench of the same run, extracted, code 7) is within -6.9 to +9.8 mV of VDD/2 at every corner, highest at ss, 85 C, 1.08 V; it was +22.8 mV at fs, 85 C, 1.08 V with the first sizing.

Output common mode with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mc bench runs 40 mismatch samples of the extracted pga at each corner of the Monte Carlo row. Sign-off holds the row at tt, 27 C, and at ss and fs, 85 C, all at 1.08 V, and ``make mc-corners`` runs all ten 1.08 V corners. The figures below are from the commands of ``make mc-corners`` on a build of the design of commit 18d4bdb (eight cores, 40 samples a corner, seeds 1 to 40); that run also holds the locked row's samples at tt, 27 C. Every sample of every corner passes: the common mode stays within 31.1 mV of VDD/2 and every code within 0.81 dB of its typical gain.

.. list-table::
   :header-rows: 1

   * - corner (1.08 V)
     - passing samples
     - common mode, mean (mV)
     - common mode, sigma (mV)
     - furthest sample (mV)
   * - tt, 27 C
     - 40 of 40
     - +3.9
     - 10.6
     - +26.1
   * - tt, 0 C / 85 C
     - 40 / 40 of 40
     - +2.2 / +6.7
     - 10.8 / 10.1
     - +25.0 / +27.8
   * - ss, 0 C / 85 C
     - 40 / 40 of 40
     - +4.6 / +9.3
     - 10.9 / 10.2
     - +28.6 / +31.1
   * - ff, 0 C / 85 C
     - 40 / 40 of 40
     - -0.7 / +3.0
     - 10.7 / 10.2
     - -26.6 / +23.9
   * - sf, 0 C / 85 C
     - 40 / 40 of 40
     - -1.3 / +3.5
     - 11.0 / 10.3
     - -27.0 / +25.6
   * - fs, 0 C / 85 C
     - 40 / 40 of 40
     - +5.1 / +8.5
     - 10.9 / 10.4
     - +27.8 / +30.2

With the first sizing of the OTA the sigma was 19 to 22 mV at every corner and the mean up to +25 mV (fs, 85 C), so 4 and 5 samples left the window at ss and fs, 85 C. The highest mean now leaves 4 sigmas to the 50 mV window.

Layout
------

layout/pga_bias.tcl draws the cell in Magic from build/pga_bias/params.tcl with the procedures of layout/draw.tcl, and writes build/gds/pga_bias.gds. Every size, finger count and unit count comes from params.tcl. The cell is 106.71 x 73.99 um (7,895 um2, pga_bias.area_um2 of the sign-off run of the two-core clean-clone .ci/run of commit 18d4bdb).

.. image:: pga_bias_layout.png

The picture is written by ``make pictures`` from build/gds/pga_bias.gds.

Floorplan
~~~~~~~~~

The cell is drawn to sit under pga_core, so the ports that pga_core takes from it leave the top edge. From the top:

- MP3, MP4, MP9 and MP10 in one row of 5/2 um fingers (the vbp_ota sources).
- The OTA pair (n-well on tail), MP8 (n-well on trep), the vbp row (MP1, MP2, MP5A, MP5B) and MS2, each in its own n-well ring.
- The OTA loads MN5 to MN7, the reference nMOS row (MN1, MN2, MN3), MS1, MS3 and MN4.
- The reference resistor RR and the vcm_ref string RC1 to RC4.
- The divider block (RD1, RD2 and RQ1 to RQ4) with the MIM caps CD1 and CD2 over its lower half, and the block of RA, RB and RV.

Every transistor group has its own guard ring, listed in layout/guard_rings.toml (ten groups, 104 gates). The vertical wiring runs on metal3 and lands on the metal2 tracks and gate buses of the rows. Wiring between rows that share no x runs on metal2 in the gaps between the shelves. Metal4 is used only for the top plates of the caps, their bridge and the ct tab, in the lower left corner of the cell. Metal5 is not used.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - edge
     - x from the left edge (um)
   * - ct
     - metal3
     - top
     - 2.71
   * - vdd
     - metal3
     - top
     - 48.95
   * - vbp
     - metal3
     - top
     - 70.80
   * - vbi
     - metal3
     - top
     - 88.79
   * - vfb
     - metal3
     - top
     - 93.12
   * - vss
     - metal3
     - top
     - 92.30
   * - vcm_ref
     - metal3
     - right
     - 34.78 below the top edge

Matching
~~~~~~~~

- The vbp_ota row is MP3 MP4 MP3 MP4 MP3 MP4 MP3 MP9 MP10 MP3 MP4 MP3 MP4 MP3 MP4 MP3 and its mirror image, so MP3, MP4, MP9 and MP10 share the row centre.
- The reference nMOS row is MN2 MN2 MN3 MN2 MN2 MN1 MN2 MN2 MN3 MN2 MN2, with MN1 in the middle. MN2 (K = 8) and MN3 share its centroid.
- The OTA loads are MN6 MN7 MN5 MN6 MN7 MN6 MN7 MN6 MN5 MN7 MN6, a mirror image about MN6 in the middle. When two or more counts are odd, no mirror pattern exists, and the generator searches every arrangement for one where each device has its centroid on the row centre and no two neighbouring fingers belong to one device.
- The pair is MP6 MP7 MP7 MP6 three times over.
- MP1 and MP2 have one finger each and cannot share a centroid. They sit side by side in the middle of the vbp row, between MP5A and MP5B.
- Every row of a mirror, the pair, MP8 and MN4 has a dummy finger at each end, tied to its ring. MS1, MS2 and MS3 have none.

The resistor strings are drawn as units of one resistor. A unit longer than the band allows is drawn as pieces in series, at most 23 um long (RQ in 6 pieces of 22.61 um and RD in 12, RV, RA and RB in 2 pieces of 21.25 um, RC in 4 pieces of 3.40 um). LVS merges series pieces, so the match is made on the whole strings.

- RD1 and RD2 run ABBA, and RD2 runs backwards, so that the two meet at ctdiv.
- The MIM caps sit over the lower half of the divider block, CD1 at its left with its right edge clear of the pair's vertical lines, CD2 beside it. The ct tab jogs on metal4 from the pin of RD1 to CD1's top plate.
- RQ4 takes the middle of the RQ run, with RQ1 to RQ3 split evenly either side, so both parts of VDD/4 share one centroid.
- RA and RB run ABBA over 40 pieces, both from oa and vfb at the right end to da and db at the left.
- RC1 and RC2 against RC3 and RC4 run ABBA, and meet at vcm_ref.
- RR is one run of 18 units, and RV one run of 8 pieces.
- Each resistor block has a dummy at both ends, tied to its p+ ring.

Checks
~~~~~~

- layout/check_guard_rings.py finds all 104 gates of the ten groups inside their rings (``make check-rings``).
- signoff's drc, lvs and pex of pga_bias pass. LVS matches 77 devices and 7 ports.
- The generator also builds with other counts and lengths (MP3 of 14 fingers, MN2 of 6, MN6 of 6, 17 reference units, 9 level-shift units, RQ of 140.2 um and RC of 14.1 um), and Magic finds no DRC error in that layout. With MN6 of 6 fingers no arrangement is exact, and MN5 and MN7 end 0.17 finger from the centre.

The area goal of 20,000 um2 for the whole PGA leaves little room. pga_core and pga_bias take 21,024 um2 together, before the top cell's own wiring. The gaps left in the layout are about 32 x 10 um at the left of the band of RR and RC and 7 um between the loads and the reference nMOS row.

Tests
-----

tests/test_pga_bias.py netlists the filled schematic with xschem and compares it with pinsize's netlist device by device, checks the symbol pins against the port order, runs the start-up deck at ss, 0 C, 1.08 V with a 1 us ramp (about 5 s), and runs the operating-point deck at fs, 85 C, 1.08 V and sf, 0 C, 1.08 V, where every device of the CMFB amplifier must keep 50 mV of saturation margin.
