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

From `make oprun` at commit d5503af, schematic level. Every check passes: 0 of 5712 points fail. The table gives, for each corner, the worst value over the eight codes.

.. list-table::
   :header-rows: 1

   * - corner
     - smallest vds - vdsat (mV), device
     - output common mode - VDD/2 (mV)
     - I(M14) least (uA)
     - OTA tail (uA)
     - ibias (uA)
     - supply, worst code (uA)
   * - tt
     - 81 (CORE.GM.M6P)
     - +0.2
     - 3.78
     - 5.11
     - 10.20
     - 104.6
   * - tt_cold_low
     - 68 (CORE.GM.M6P)
     - +9.6
     - 3.48
     - 4.34
     - 8.67
     - 91.0
   * - tt_cold_nom
     - 73 (CORE.GM.M6P)
     - -2.3
     - 3.34
     - 4.65
     - 9.29
     - 95.9
   * - tt_hot_low
     - 92 (CORE.GM.M6P)
     - +16.6
     - 4.88
     - 5.75
     - 11.43
     - 117.5
   * - tt_hot_nom
     - 99 (CORE.GM.M6P)
     - +3.8
     - 4.74
     - 6.13
     - 12.12
     - 123.0
   * - ss_cold_low
     - 61 (CORE.GM.M6P)
     - +10.3
     - 3.40
     - 4.18
     - 8.36
     - 88.8
   * - ss_cold_nom
     - 67 (CORE.GM.M6P)
     - -1.6
     - 3.26
     - 4.50
     - 8.99
     - 93.8
   * - ss_hot_low
     - 84 (CORE.GM.M6P)
     - +18.6
     - 4.80
     - 5.57
     - 11.13
     - 115.4
   * - ss_hot_nom
     - 92 (CORE.GM.M6P)
     - +6.0
     - 4.66
     - 5.93
     - 11.84
     - 121.0
   * - ff_cold_low
     - 75 (CORE.GM.M6P)
     - +8.4
     - 3.57
     - 4.50
     - 8.98
     - 93.2
   * - ff_cold_nom
     - 80 (CORE.GM.M6P)
     - -3.5
     - 3.42
     - 4.81
     - 9.58
     - 98.0
   * - ff_hot_low
     - 100 (CORE.GM.M6P)
     - +13.4
     - 4.99
     - 6.01
     - 11.77
     - 120.2
   * - ff_hot_nom
     - 108 (CORE.GM.M6P)
     - +0.7
     - 4.85
     - 6.39
     - 12.44
     - 125.6
   * - sf_cold_low
     - 62 (CORE.GM.M6P)
     - +2.3
     - 3.16
     - 4.11
     - 8.21
     - 87.0
   * - sf_cold_nom
     - 67 (CORE.GM.M6P)
     - -7.7
     - 3.04
     - 4.42
     - 8.82
     - 91.8
   * - sf_hot_low
     - 87 (CORE.GM.M6P)
     - +10.3
     - 4.53
     - 5.51
     - 11.02
     - 113.7
   * - sf_hot_nom
     - 94 (CORE.GM.M6P)
     - -0.4
     - 4.41
     - 5.84
     - 11.66
     - 118.9
   * - fs_cold_low
     - 73 (CORE.GM.M6P)
     - +16.2
     - 3.83
     - 4.57
     - 9.08
     - 94.7
   * - fs_cold_nom
     - 80 (CORE.GM.M6P)
     - +1.6
     - 3.65
     - 4.93
     - 9.74
     - 100.0
   * - fs_hot_low
     - 55 (BIAS.MP5B)
     - +21.9
     - 5.35
     - 6.16
     - 11.88
     - 122.2
   * - fs_hot_nom
     - 107 (CORE.GM.M6P)
     - +6.2
     - 5.17
     - 6.61
     - 12.68
     - 128.6

- The smallest saturation margin is 55 mV (MP5B of the vbi feed, fs, 85 C, 1.08 V). In the signal path it is M6 at 61 mV (ss, 0 C, 1.08 V), whose drain sits at the source of M1.
- The output common mode lies between -7.7 and +21.9 mV from VDD/2 over the corners, and 0.2 mV at tt. doc/pga_bias.rst gives the mismatch spread (40 samples at 1.08 V), which reaches +46.8 mV, close to the 50 mV of the Monte Carlo row.
- The OTA tail is 5.11 uA at tt and 0.500 to 0.521 of ibias elsewhere, so it follows the reference.
- ibias runs from 8.21 to 12.68 uA over the corners, and the supply current from 87.0 to 128.6 uA (fs, 85 C, 1.2 V), under the 150 uA row at every corner before extraction. At tt it is 104.6 uA, over the 100 uA target of the current budget.
