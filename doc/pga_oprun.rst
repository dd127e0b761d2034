Operating points of the whole PGA
=================================

`make oprun` (`pinsize oprun`) simulates the whole pga (pga_core with pga_gm and the real pga_bias) at every one of the 21 sign-off corners, for each of the eight gain codes, with the inputs at VDD/2 and 2 pF on each output. One ngspice run per corner sets the code bits, takes the operating point and prints the supply current, the outputs and the vds, vdsat and id of every transistor. The results go to build/pga/oprun.csv. The checks:

.. list-table::
   :header-rows: 1

   * - item
     - limit
     - where
   * - vds minus vdsat of every transistor that must be saturated
     - at least 50 mV
     - every corner and code
   * - current of each M14 (trim sink)
     - at least 1 uA
     - every corner and code
   * - output common mode from VDD/2
     - within 10 mV
     - tt, without mismatch (other corners are reported)
   * - CMFB OTA tail current
     - 5 uA within 10 % at tt, half of ibias within 10 % elsewhere
     - every corner and code

Switches, the decoding inverters and the start-up devices are not held to saturation, nor are the two devices that run in triode by design (MP5A, the upper half of the vbi feed, and MP8, the replica that sets the drain of the OTA's current source). The run stops with an error when the supply current shows that the reference has not started.

Results
-------

From `make oprun` on the first-pass sizing of commit cb59ef4 (``python3 -m pinsize.cli oprun --workers 4``), schematic level. Every check passes: 0 of 5712 points fail. The table gives, for each corner, the worst value over the eight codes.

.. list-table::
   :header-rows: 1

   * - corner
     - smallest vds - vdsat (mV), device
     - output common mode - VDD/2 (mV)
     - I(M14) least (uA)
     - OTA tail (uA)
     - ibias (uA)
     - supply current, most (uA)
   * - tt
     - 71.8, CORE.GM.M6P
     - -3.5
     - 3.42
     - 4.78
     - 9.53
     - 99.2
   * - tt_cold_low
     - 59.6, CORE.GM.M6P
     - +5.7
     - 3.15
     - 4.06
     - 8.11
     - 86.4
   * - tt_cold_nom
     - 64.5, CORE.GM.M6P
     - -5.9
     - 3.01
     - 4.34
     - 8.68
     - 91.0
   * - tt_hot_low
     - 81.4, CORE.GM.M6P
     - +12.4
     - 4.45
     - 5.39
     - 10.71
     - 111.3
   * - tt_hot_nom
     - 87.9, CORE.GM.M6P
     - -0.2
     - 4.32
     - 5.74
     - 11.34
     - 116.5
   * - ss_cold_low
     - 53.5, CORE.GM.M6P
     - +6.4
     - 3.06
     - 3.90
     - 7.81
     - 84.2
   * - ss_cold_nom
     - 58.5, CORE.GM.M6P
     - -5.3
     - 2.93
     - 4.20
     - 8.39
     - 89.0
   * - ss_hot_low
     - 74.1, CORE.GM.M6P
     - +14.4
     - 4.37
     - 5.21
     - 10.42
     - 109.2
   * - ss_hot_nom
     - 80.7, CORE.GM.M6P
     - +2.0
     - 4.23
     - 5.55
     - 11.06
     - 114.5
   * - ff_cold_low
     - 65.9, CORE.GM.M6P
     - +4.7
     - 3.23
     - 4.21
     - 8.40
     - 88.5
   * - ff_cold_nom
     - 70.8, CORE.GM.M6P
     - -7.0
     - 3.09
     - 4.50
     - 8.96
     - 93.0
   * - ff_hot_low
     - 89.6, CORE.GM.M6P
     - +9.2
     - 4.56
     - 5.64
     - 11.03
     - 113.9
   * - ff_hot_nom
     - 96.0, CORE.GM.M6P
     - -3.4
     - 4.43
     - 5.99
     - 11.65
     - 119.0
   * - sf_cold_low
     - 53.9, CORE.GM.M6P
     - -1.5
     - 2.84
     - 3.84
     - 7.67
     - 82.6
   * - sf_cold_nom
     - 58.7, CORE.GM.M6P
     - -11.4
     - 2.72
     - 4.12
     - 8.23
     - 87.2
   * - sf_hot_low
     - 76.6, CORE.GM.M6P
     - +6.3
     - 4.12
     - 5.16
     - 10.30
     - 107.6
   * - sf_hot_nom
     - 82.2, CORE.GM.M6P
     - -4.4
     - 4.00
     - 5.46
     - 10.90
     - 112.5
   * - fs_cold_low
     - 65.1, CORE.GM.M6P
     - +12.1
     - 3.48
     - 4.28
     - 8.50
     - 90.0
   * - fs_cold_nom
     - 70.7, CORE.GM.M6P
     - -2.1
     - 3.31
     - 4.62
     - 9.11
     - 94.9
   * - fs_hot_low
     - 79.5, BIAS.MP5B
     - +17.2
     - 4.90
     - 5.79
     - 11.15
     - 115.9
   * - fs_hot_nom
     - 95.5, CORE.GM.M6P
     - +2.0
     - 4.72
     - 6.20
     - 11.88
     - 121.8

- The smallest saturation margin is 53.5 mV, M6 at ss, 0 C, 1.08 V, whose drain sits at the source of M1. The hand sizing of commit d5503af left it 61 mV there. The first pass of pga_bias puts the source of the vbi replica at 0.175 V at tt instead of 0.18 V, and ibias is 9.53 uA at tt instead of 10.20 uA, so V(S) sits lower at the cold corners.
- The output common mode lies between -11.4 and +17.2 mV from VDD/2 over the corners, and -3.5 mV at tt.
- The OTA tail is 4.78 uA at tt, 4.4 % under its 5 uA design value, and follows ibias at the other corners.
- ibias runs from 7.67 to 11.88 uA over the corners, and the supply current from 82.6 to 121.8 uA, under the 150 uA row at every corner before extraction. At tt it is 99.2 uA, under the 100 uA target of the current budget.
- Each M14 carries 2.72 to 4.90 uA.
