pga_gm, the transconductor
==========================

pga_gm holds the flipped-voltage-follower transconductor of both halves of the PGA: the input devices M1, the current sources M2, the sinks M6 and the output devices M8 of each half, the degeneration resistor Rs between the two sources of M1, and the nfet_01v8 switch MSW that shorts the inner part of Rs when rs is high.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - meaning
   * - gp, gn
     - gates of M1P and M1N (after the coupling capacitors in pga_core)
   * - outp, outn
     - drains of M8P and M8N, to the loads and M12 in pga_core
   * - vbp
     - gate line of the M2 current sources
   * - rs
     - degeneration bit, high for the high-gain half of the code table
   * - vdd, vss
     - supply; vss is also the substrate and the body of M1

Sizes
-----

The sizes in design/pga/sizing.toml are written by pinsize's first pass (doc/first_pass.rst). It keeps I1 = 10 uA and k = 2, and the refinement (doc/refinement.rst) gives M1 eight fingers, M6 and M8 a length of 0.5 um (doc/output_level.rst), MSW eleven fingers and the resistor unit a length of 3.435 um. The figures below that name an earlier commit were measured on the hand sizing (M1 of four fingers, M6 and M8 at 1 um, MSW of four fingers, unit 3.2 um long).

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - fingers
   * - M1
     - nfet_01v8_lvt
     - 40 / 0.5
     - 8
   * - M2
     - pfet_01v8_lvt
     - 10 / 1
     - 2
   * - M6
     - nfet_01v8
     - 10 / 0.5
     - 2
   * - M8
     - nfet_01v8
     - 20 / 0.5
     - 4
   * - MSW
     - nfet_01v8
     - 55 / 0.15
     - 11
   * - Rs unit
     - res_high_po
     - 1.41 / 3.435
     - 2 outer units on each side, 10 inner units

Every finger is 5 um wide, the width at which the gm/ID tables are made, and is drawn and netlisted as its own single-finger device (W = 5 um, nf = 1, m = the finger count). In the sky130 models an nfet_01v8_lvt of W = 20 um, nf = 4 is not four 5 um fingers: at tt, 27 C and L = 0.5 um its gm is 9 % higher, because the model bins and the threshold terms follow the total width. The single-finger netlist is what the layout extracts to, and what the tables scale exactly.

Rs is then about 4 kOhm with rs high and 14 kOhm with rs low. The large-signal bench benches/gm_swing.sp (ss, 0 C, 1.08 V, outputs held at 0.54 V) gives a small-signal transconductance of 0.82 mS and a differential output current that is linear to about 43 uA, that is 2 k I1 plus the 7 % that M8 at VDD/2 carries over M6.

Layout
------

layout/pga_gm.tcl draws the cell from build/pga_gm/params.tcl with Magic's sky130 device generators, one single-finger device a finger, so that the fingers of both halves can be interleaved. The rows, top to bottom:

.. list-table::
   :header-rows: 1

   * - row
     - finger order (D is a dummy)
     - ring
   * - M2
     - D M2P M2N M2N M2P D
     - n-well ring, vdd
   * - M1
     - D P N N P P N N P P N N P P N N P D
     - p+ ring, vss
   * - M6, M8
     - D 8P 8N 6P 6N 8P 8N 8N 8P 6N 6P 8N 8P D
     - p+ ring, vss
   * - Rs
     - D R1 R13 R12 ... R3 R14 R2 D
     - p+ ring, vss
   * - MSW
     - D S (11 fingers) D
     - p+ ring, vss

Every dummy has drain, gate and source on its ring's rail. The generator stops with an error when a device's fingers or a set of resistor units do not have their centroid on the row centre. Nets run on metal2 along the rows and on metal3 between them, with the p-side nets on the left and the n-side nets mirrored on the right. The four vss rings are joined on metal2, so each stays a closed loop on every layer, which layout/check_guard_rings.py checks. doc/pga_gm_layout.png is a picture of the cell, written by `make pictures`.

In the clean-clone CI run of commit eedcd7f the cell is 34.98 um by 52.25 um (1827.7 um2), is clean in KLayout's and Magic's DRC, matches its schematic (23 devices, 8 ports) and extracts 151.3 fF and 6704 resistors of wiring.

After extraction
----------------

`make gm-study` runs benches/gm_swing.sp (ss, 0 C, 1.08 V) on the schematic netlist and on the netlist that `signoff extract` writes from the layout (build/extracted/pga_gm.spice, with wiring resistance and capacitance):

.. list-table::
   :header-rows: 1

   * - rs
     - schematic gm (mS)
     - extracted gm (mS)
     - change
   * - 1
     - 0.824
     - 0.790
     - -4.1 % (-0.36 dB)
   * - 0
     - 0.265
     - 0.260
     - -1.9 % (-0.17 dB)

Both changes match about 200 Ohm of wiring resistance in series with Rs, which weighs more against the 4 kOhm of rs = 1 than against the 14 kOhm of rs = 0. The first pass must carry this as a fifth loss term of code 7, or the Rs chain must be wired wider.
