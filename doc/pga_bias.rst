pga_bias, bias and common-mode block
====================================

pga_bias holds the current reference of the PGA, its bias lines, the common-mode references and the CMFB amplifier. It takes about 30 uA at tt and 1.2 V (29.8 uA from vdd and 0.3 uA from ct in the operating-point run below).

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
     - VDD/2 for the channel filter, from its own string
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
   * - RR1 to RR17
     - res_high_po
     - 1.41 / 3.2
     - 17 in series
     - reference resistor, 17.25 kOhm at tt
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
     - 40 / 1
     - 8
     - vbp_ota source, 1.25 uA a finger
   * - MP8
     - pfet_01v8_lvt
     - 40 / 1
     - 8
     - copy of the OTA input device, puts MP3 at the drain voltage of MP4
   * - MP4
     - pfet_01v8_lvt
     - 20 / 1
     - 4
     - OTA tail, 5 uA
   * - MP6, MP7
     - pfet_01v8_lvt
     - 10 / 1
     - 2 each
     - OTA input pair (MP6 on ctdiv, MP7 on vq), n-well on tail
   * - MN6
     - nfet_01v8
     - 25 / 1
     - 5
     - diode load of MP6 (oa)
   * - MN5
     - nfet_01v8
     - 10 / 1
     - 2
     - vfb diode, 1.0 uA at balance
   * - MN7
     - nfet_01v8
     - 15 / 1
     - 3
     - mirror of MN6 into vfb, 1.5 uA at balance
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
     - 0.35 / 25
     - 4 in series
     - vcm_ref string, 184 kOhm a unit
   * - RQ1 to RQ4
     - res_xhigh_po
     - 0.35 / 135
     - 4 in series
     - VDD/4 string for the OTA (vq), 996 kOhm a unit
   * - RD1, RD2
     - res_xhigh_po
     - 0.35 / 135
     - 1 each
     - sense divider from ct to ctdiv, same unit as RQ
   * - CD1
     - cap_mim_m3_1
     - 14 / 14
     - 1
     - divider capacitor from ct to ctdiv, 0.40 pF
   * - CD2
     - cap_mim_m3_1
     - 12 / 12
     - 1
     - divider capacitor from ctdiv to vss, 0.30 pF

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
- vbp_ota is the gate of MP3 (8 fingers, 1.25 uA a finger), and MP4 (4 fingers) gives the OTA its 5 uA tail. MP8 is a copy of the OTA input devices at their current per finger (8 fingers at 10 uA against 2 fingers at 2.5 uA), with its gate on vq and its n-well on its source. It holds the drain of MP3 at the tail voltage of the OTA, so MP4 copies MP3 at the same drain-source voltage and the tail follows ibias at low supply. The low density keeps the saturation voltage of MP4 small at ss, 0 C, 1.08 V.
- vbi comes from MN4, a diode copy of one M1 finger (nfet_01v8_lvt 5/0.5 um, bulk on vss like M1). MP5A and MP5B are two vbp fingers in series, about half of 5 uA (2.22 uA at tt). RV is a res_high_po string of 82 kOhm, so the source of MN4 sits at 0.182 V at tt. Because RV and the reference resistor are both res_high_po, this voltage follows only the ratio of the two resistors and the PTAT current, not the resistor corner.

Common-mode references and sense divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- vcm_ref is the middle tap of RC1 to RC4, four res_xhigh_po units of 184 kOhm (tt model) (1.63 uA at 1.2 V). Its source resistance is one unit, 184 kOhm.
- vq = VDD/4 is the lowest tap of RQ1 to RQ4, four units of 996 kOhm (0.30 uA). A load on vcm_ref cannot move vq.
- RD1 and RD2 are two more RQ units, so ctdiv = ct/2 to the ratio of matched units. They draw 0.30 uA from ct, that is 0.15 uA from each output. CD1 and CD2 (0.40 pF and 0.30 pF at tt, plus the gate of MP6) keep the division flat at high frequency. Without them the 0.5 MOhm source resistance of the divider and the gate of MP6 would put a pole inside the CMFB loop.

CMFB amplifier
~~~~~~~~~~~~~~

MP6 and MP7 share the 5 uA tail and work at an input common mode of VDD/4. MP6 drives the diode MN6 (5 fingers, 0.5 uA a finger). MP7 drives vfb, where the diode MN5 (2 fingers) and MN7 (3 fingers, a copy of MN6) share its current. At balance MN7 takes 1.5 uA and MN5 1.0 uA, so a 5/1 finger on vfb carries 0.5 uA and M14 of pga_core (7 fingers) carries 3.5 uA. MN6 and MN5 run at the same current per finger, so both drains of the pair sit at the same voltage.

With alpha = 3/5 the fraction of the MP6 current that MN7 subtracts at vfb, the gain from ctdiv to vfb is

.. math::

   A = \frac{g_{m,pair}}{2\, g_{m,MN5}} (1 + \alpha),

1.085 at tt (DC sweep of ct in benches/bias_study/op.sp, command ``python3 benches/bias_study/run.py ota``). A plain 5-finger diode load gives 0.28 in the same sweep, because one side of the pair sees only half the input. vfb still sees only 1/gm of a diode, so its pole stays well above the loop's unity-gain frequency. In an earlier sizing of this block the cmfb deck gave, at tt, 3.5 dB of loop gain and a common mode 16 mV high with the plain diode load, and with alpha = 4/5 a loop gain 6.5 dB above that of alpha = 3/5 but a phase margin of 36 deg, so we keep 3/5.

An increase of the output common mode lifts ctdiv, so MP7 and MN5 carry more and MN7 less, vfb rises and M14 pulls the outputs down.

Results
-------

Every run uses the netlist that benches/bias_study/run.py writes from design/pga_bias/sizing.toml into build/pga_bias/pga_bias.spice with pinsize.netlist.subckt, and runs the 21 corners of the locked sign-off list, at most three ngspice processes at a time, one thread each. Tables are written to build/pga_bias/study/.

Operating point, ibias and the start-up branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck benches/bias_study/op.sp (ct held at VDD/2 by a source), command ``python3 benches/bias_study/run.py op``.

.. list-table::
   :header-rows: 1

   * - corner
     - ibias (uA)
     - reference branch MP1 (uA)
     - OTA tail (uA)
     - vbi replica (uA)
     - replica source (V)
     - start-up branch (nA)
     - block supply current (uA)
   * - tt
     - 10.20
     - 5.21
     - 5.12
     - 2.22
     - 0.183
     - 0.015
     - 29.8
   * - tt_cold_low
     - 8.68
     - 4.65
     - 4.34
     - 1.93
     - 0.156
     - 5e-05
     - 25.7
   * - tt_cold_nom
     - 9.29
     - 4.80
     - 4.65
     - 2.02
     - 0.164
     - 0.002
     - 27.4
   * - tt_hot_low
     - 11.44
     - 5.90
     - 5.78
     - 2.52
     - 0.214
     - 0.026
     - 33.1
   * - tt_hot_nom
     - 12.13
     - 6.07
     - 6.20
     - 2.64
     - 0.224
     - 0.32
     - 35.0
   * - ss_cold_low
     - 8.36
     - 4.61
     - 4.16
     - 1.88
     - 0.150
     - 1.9e-05
     - 25.0
   * - ss_cold_nom
     - 8.99
     - 4.77
     - 4.50
     - 1.98
     - 0.158
     - 0.00082
     - 26.7
   * - ss_hot_low
     - 11.13
     - 5.88
     - 5.57
     - 2.47
     - 0.206
     - 0.011
     - 32.4
   * - ss_hot_nom
     - 11.85
     - 6.05
     - 5.95
     - 2.59
     - 0.216
     - 0.16
     - 34.3
   * - ff_cold_low
     - 8.99
     - 4.69
     - 4.50
     - 1.98
     - 0.163
     - 0.00013
     - 26.4
   * - ff_cold_nom
     - 9.58
     - 4.83
     - 4.83
     - 2.07
     - 0.171
     - 0.0047
     - 28.0
   * - ff_hot_low
     - 11.78
     - 5.94
     - 6.14
     - 2.58
     - 0.222
     - 0.057
     - 34.0
   * - ff_hot_nom
     - 12.45
     - 6.09
     - 6.58
     - 2.69
     - 0.232
     - 0.62
     - 35.9
   * - sf_cold_low
     - 8.20
     - 4.53
     - 4.07
     - 1.84
     - 0.149
     - 2e-05
     - 24.6
   * - sf_cold_nom
     - 8.82
     - 4.69
     - 4.41
     - 1.93
     - 0.157
     - 0.00085
     - 26.2
   * - sf_hot_low
     - 11.02
     - 5.80
     - 5.51
     - 2.45
     - 0.208
     - 0.014
     - 32.1
   * - sf_hot_nom
     - 11.67
     - 5.96
     - 5.85
     - 2.55
     - 0.216
     - 0.18
     - 33.8
   * - fs_cold_low
     - 9.09
     - 4.75
     - 4.58
     - 2.01
     - 0.163
     - 0.00012
     - 26.7
   * - fs_cold_nom
     - 9.75
     - 4.91
     - 4.99
     - 2.12
     - 0.172
     - 0.0046
     - 28.5
   * - fs_hot_low
     - 11.89
     - 6.01
     - 6.34
     - 2.59
     - 0.220
     - 0.049
     - 34.5
   * - fs_hot_nom
     - 12.69
     - 6.20
     - 6.88
     - 2.75
     - 0.233
     - 0.55
     - 36.7


ibias runs from 8.20 uA (sf, 0 C, 1.08 V) to 12.69 uA (fs, 85 C, 1.2 V) against 10.20 uA at tt, that is +24.4 % and -19.6 %, a spread of 44 % of the tt value. The stretch goal of 10 % is not met. Temperature takes +31 % of it (tt, 1.2 V, 0 to 85 C), the supply 6 to 7 % (1.08 against 1.2 V), and process about 5 % either way. The start-up branch draws at most 0.62 nA (ff, 85 C, 1.2 V), and MS1 at most 0.19 nA.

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
     - 322.5
     - 264.4
     - sf_cold_low
   * - MP3
     - 78.8
     - 29.2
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
     - 75.9
     - 26.6
     - sf_cold_low
   * - MP6
     - 251.8
     - -99.7
     - fs_hot_low
   * - MP7
     - 251.9
     - -99.7
     - fs_hot_low
   * - MN5
     - 529.4
     - 415.3
     - sf_hot_low
   * - MN6
     - 529.5
     - 415.3
     - sf_hot_low
   * - MN7
     - 529.4
     - 415.3
     - sf_hot_low


At ss, 0 C, 1.08 V the smallest margin is 75.9 mV (MP4). Over all corners MP6 and MP7 leave saturation at hot corners with a fast pMOS (fs, 85 C: -99.7 mV, ff, 85 C, 1.08 V: -1.8 mV), and MP4 and MP3 are at 26.6 and 29.2 mV at sf, 0 C, 1.08 V. See Limits of the CMFB amplifier.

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
     - 5.116
     - +2.3 %
     - 0.501
   * - 1.08 V
     - 9.57
     - 4.787
     - -4.3 %
     - 0.500

Start-up
~~~~~~~~

Deck benches/bias_study/startup.sp, command ``python3 benches/bias_study/run.py startup``. The supply is a PWL ramp from 0 V over 1 us or 1 ms, with ct following VDD/2 from a controlled source, every node at 0 V at the start (``tran ... uic``), and 50 us of settling after the ramp. The reference starts at every corner for both ramps and ends within 1 % of the operating-point ibias (the table gives both). The kick current of MS1 peaks at 0.26 to 1.27 uA with the 1 us ramp. With the 1 ms ramp the core follows the supply up through its own leakage and MS1 passes at most 0.8 nA.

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
     - 1.19
     - 10.20
     - 635
     - 0.0147
   * - tt_cold_low
     - 8.68
     - 8.68
     - 2.11
     - 8.68
     - 796
     - 0.0000
   * - tt_cold_nom
     - 9.29
     - 9.29
     - 1.30
     - 9.29
     - 720
     - 0.0020
   * - tt_hot_low
     - 11.44
     - 11.44
     - 1.17
     - 11.44
     - 683
     - 0.0260
   * - tt_hot_nom
     - 12.13
     - 12.13
     - 1.05
     - 12.13
     - 624
     - 0.3228
   * - ss_cold_low
     - 8.36
     - 8.36
     - 2.29
     - 8.36
     - 801
     - 0.0000
   * - ss_cold_nom
     - 8.99
     - 8.99
     - 1.39
     - 8.99
     - 726
     - 0.0008
   * - ss_hot_low
     - 11.13
     - 11.13
     - 1.21
     - 11.13
     - 699
     - 0.0111
   * - ss_hot_nom
     - 11.85
     - 11.85
     - 1.08
     - 11.85
     - 639
     - 0.1551
   * - ff_cold_low
     - 8.99
     - 8.99
     - 1.97
     - 8.99
     - 692
     - 0.0001
   * - ff_cold_nom
     - 9.58
     - 9.58
     - 1.24
     - 9.58
     - 646
     - 0.0047
   * - ff_hot_low
     - 11.78
     - 11.78
     - 1.15
     - 11.78
     - 671
     - 0.0568
   * - ff_hot_nom
     - 12.45
     - 12.45
     - 1.03
     - 12.45
     - 614
     - 0.6198
   * - sf_cold_low
     - 8.20
     - 8.20
     - 2.50
     - 8.20
     - 805
     - 0.0000
   * - sf_cold_nom
     - 8.82
     - 8.82
     - 1.36
     - 8.82
     - 730
     - 0.0008
   * - sf_hot_low
     - 11.02
     - 11.02
     - 1.19
     - 11.02
     - 695
     - 0.0135
   * - sf_hot_nom
     - 11.67
     - 11.67
     - 1.07
     - 11.67
     - 634
     - 0.1832
   * - fs_cold_low
     - 9.09
     - 9.09
     - 2.04
     - 9.09
     - 727
     - 0.0001
   * - fs_cold_nom
     - 9.75
     - 9.75
     - 1.24
     - 9.75
     - 665
     - 0.0046
   * - fs_hot_low
     - 11.89
     - 11.89
     - 1.19
     - 11.89
     - 713
     - 0.0488
   * - fs_hot_nom
     - 12.69
     - 12.69
     - 1.05
     - 12.69
     - 653
     - 0.5458

CMFB loop
~~~~~~~~~

Deck benches/bias_study/cmfb.sp, command ``python3 benches/bias_study/run.py cmfb``. The bench holds pga_bias, pga_gm (design/pga_gm/pga_gm.spice, rs high), M12 of 5 pfet_01v8_lvt 5/1 fingers on vbp and M14 of 7 nfet_01v8 5/1 fingers on vfb at each output, 13.5 kOhm from each output to ct (27 kOhm differential) and 2 pF from each output to ground. The gates of M1 are biased from vbi through 800 kOhm. The loop is cut at the gates of M14 and probed by double injection: a voltage source between vfb and the gates, and a current source into vfb, with the loop gain combined from the two runs as

.. math::

   T = \frac{T_v T_i - 1}{T_v + T_i + 2}.

The loop probe sources carry no DC, so the operating point is that of the closed loop.

.. list-table::
   :header-rows: 1

   * - corner
     - output common mode minus VDD/2 (mV)
     - M14 (uA)
     - M12 (uA)
     - M8 (uA)
     - vfb (V)
     - loop gain at 1 kHz (dB)
     - unity-gain frequency (MHz)
     - phase margin (deg)
   * - tt
     - 5.1
     - 3.75
     - 25.83
     - 21.93
     - 0.545
     - 15.4
     - 3.02
     - 71.9
   * - tt_cold_low
     - 12.4
     - 3.46
     - 22.67
     - 19.07
     - 0.564
     - 14.6
     - 2.90
     - 72.6
   * - tt_cold_nom
     - 2.7
     - 3.31
     - 23.69
     - 20.23
     - 0.561
     - 15.6
     - 3.06
     - 69.4
   * - tt_hot_low
     - 21.1
     - 4.84
     - 29.25
     - 24.27
     - 0.514
     - 13.2
     - 2.71
     - 83.7
   * - tt_hot_nom
     - 8.9
     - 4.70
     - 30.39
     - 25.54
     - 0.512
     - 14.8
     - 3.03
     - 81.2
   * - ss_cold_low
     - 13.5
     - 3.37
     - 22.15
     - 18.63
     - 0.579
     - 14.6
     - 2.88
     - 72.6
   * - ss_cold_nom
     - 3.5
     - 3.22
     - 23.21
     - 19.83
     - 0.577
     - 15.7
     - 3.09
     - 68.5
   * - ss_hot_low
     - 21.7
     - 4.77
     - 28.77
     - 23.85
     - 0.530
     - 14.0
     - 2.96
     - 74.5
   * - ss_hot_nom
     - 10.9
     - 4.62
     - 29.94
     - 25.17
     - 0.528
     - 15.3
     - 3.09
     - 73.2
   * - ff_cold_low
     - 11.8
     - 3.54
     - 23.18
     - 19.50
     - 0.548
     - 14.2
     - 2.75
     - 76.1
   * - ff_cold_nom
     - 1.5
     - 3.39
     - 24.16
     - 20.62
     - 0.546
     - 15.3
     - 2.90
     - 76.1
   * - ff_hot_low
     - 20.4
     - 4.93
     - 29.81
     - 24.74
     - 0.498
     - 11.2
     - 2.31
     - 93.2
   * - ff_hot_nom
     - 5.6
     - 4.82
     - 30.95
     - 25.98
     - 0.497
     - 13.3
     - 2.70
     - 87.2
   * - sf_cold_low
     - 8.2
     - 3.11
     - 21.57
     - 18.32
     - 0.530
     - 14.5
     - 2.85
     - 72.6
   * - sf_cold_nom
     - -0.9
     - 2.99
     - 22.61
     - 19.47
     - 0.528
     - 15.7
     - 3.10
     - 67.6
   * - sf_hot_low
     - 14.9
     - 4.49
     - 28.22
     - 23.58
     - 0.481
     - 14.5
     - 3.12
     - 71.0
   * - sf_hot_nom
     - 6.2
     - 4.37
     - 29.30
     - 24.79
     - 0.479
     - 15.6
     - 3.25
     - 68.3
   * - fs_cold_low
     - 22.8
     - 3.79
     - 23.66
     - 19.73
     - 0.596
     - 11.5
     - 2.06
     - 91.4
   * - fs_cold_nom
     - 5.8
     - 3.63
     - 24.75
     - 20.97
     - 0.594
     - 13.5
     - 2.45
     - 86.8
   * - fs_hot_low
     - 43.3
     - 5.16
     - 30.39
     - 25.08
     - 0.547
     - 5.6
     - 1.18
     - 116.0
   * - fs_hot_nom
     - 13.8
     - 5.11
     - 31.77
     - 26.51
     - 0.546
     - 8.4
     - 1.51
     - 105.4


The output common mode is 5.1 mV above VDD/2 at tt and within 43.3 mV at every corner (fs, 85 C, 1.08 V is the worst). M14 carries at least 2.99 uA (sf, 0 C, 1.2 V). The phase margin is 72.0 deg at tt and at least 67.6 deg at every corner.

The common mode sits high at every corner but one, and by 8 to 43 mV at 1.08 V. M12 is 5 fingers on vbp and carries 25.8 uA at tt against 21.9 uA in M8, so M14 must take 3.75 uA (with 0.15 uA into the divider), while the OTA at balance gives 3.5 uA. The loop makes up the difference with an offset at its input. At tt, 0 C, 1.08 V, M14 carries 3.46 uA while the OTA at balance would give 3.03 uA (0.7 times its 4.33 uA tail).

Limits of the CMFB amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair can stay saturated only while its gate voltage plus its threshold exceeds its drain voltage by the saturation voltage. The gate is at VDD/4 (0.27 V at 1.08 V) and the drain at vfb, which the port definition fixes at the gate voltage of a 5/1 nfet_01v8 at 0.5 uA (0.47 to 0.59 V in the operating-point run). In operating-point runs of an earlier sizing with the same pair, the threshold of the pair ran from 0.17 V (fs, 85 C, 1.08 V) to 0.65 V (sf, 0 C, 1.08 V), so at fs, 85 C no size saturates the pair. Raising the input common mode to lift the drain margin starves the tail at sf, 0 C, 1.08 V, where the tail has 27 mV of margin at VDD/4. The loop gain therefore falls to 5.6 dB at fs, 85 C, 1.08 V and the common mode to 43 mV high, inside the 50 mV of the bench requirement and of the Monte Carlo row, but with little margin at that corner.

If more margin is needed, the smallest change we see is outside this block: M14 of 8 fingers in pga_core would raise the balance current to 4.0 uA at tt, nearer the 3.0 to 5.2 uA that M14 carries over the corners. We have not run it. Inside this block, a pMOS source follower between the pair's drain and vfb (about 1 uA) should let the pair's drains sit about 0.3 V below vfb, which is enough for saturation at every corner by the figures above, at the cost of a second low-impedance node in the loop. We have not run it either.

Tests
-----

tests/test_pga_bias.py netlists the filled schematic with xschem and compares it with pinsize's netlist device by device, checks the symbol pins against the port order, and runs the start-up deck at ss, 0 C, 1.08 V with a 1 us ramp (about 5 s).
