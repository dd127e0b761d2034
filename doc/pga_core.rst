pga_core and pga
================

pga_core is the signal path of the PGA around the transconductor pga_gm. Each input is coupled through a MIM capacitor to the gate of M1 and biased from vbi through a res_xhigh_po resistor. The drains of M8 (in pga_gm) drive the outputs, where the pMOS sources M12 supply the current of M8 plus a trim current that the CMFB sinks M14 take back. Between the outputs sits the load array of res_high_po units: a fixed pair with the centre tap ct and four switched pairs, each with one pfet_01v8_lvt switch at the output common mode. The load word b3 b2 b1 b0 sets the switches through inverters, and rs reaches pga_gm's MSW through two inverters as rsi.

pga is the top cell. It holds pga_core (XCORE) and the bias block pga_bias (XBIAS), joined by vbp, vbi, vfb and ct.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - meaning
   * - inp, inn
     - in
     - differential input, coupled through C1P and C1N
   * - outp, outn
     - out
     - differential output, 2 pF each
   * - b3, b2, b1, b0
     - in
     - load word, a thermometer from b0 up; bi high switches pair i on
   * - rs
     - in
     - degeneration bit, high for the high-gain half
   * - vbp
     - in
     - gate line of the pfet_01v8_lvt sources of L = 1 um (5 uA a 5 um finger), to M2 and M12
   * - vbi
     - in
     - DC gate bias of M1, from the replica in pga_bias
   * - vfb
     - in
     - CMFB output, gates of M14 (0.5 uA a 5 um finger with the outputs at VDD/2)
   * - ct
     - out
     - centre tap of the fixed pair, at the output common mode, to the sense divider in pga_bias
   * - vdd, vss
     - supply
     - 1.08 to 1.2 V; vss is also the substrate

The ports of pga are vdd, vss, inp, inn, outp, outn, b3, b2, b1, b0, rs and vcm_ref, in this order. vcm_ref is the VDD/2 reference of pga_bias for the channel filter.

Devices
-------

pinsize writes the sizes into design/pga/sizing.toml (cell pga_core). The table gives the sizing of this commit, whose first pass counts the wiring of the drawn cell (First-pass terms, below). Every transistor except the logic inverters is a number of single 5 um fingers, drawn and netlisted as single-finger devices with mult set to the finger count. The inverters are narrower because they switch static levels, carry no signal and are not sized from the gm/ID tables, and a small gate keeps the load on the b and rs pins low.

.. list-table::
   :header-rows: 1

   * - instance
     - entry
     - type
     - size
     - role
   * - XGM
     - pga_gm
     - own cell
     - see the pga_gm notes
     - transconductor of both halves, rs on rsi
   * - C1P[1:4], C1N[1:4]
     - C1
     - cap_mim_m3_1
     - 4 units of 15.7 x 15.7 um each side, 2.01 pF
     - input coupling, top plate (c0) on the gate
   * - RBP[1:8], RBN[1:8]
     - RB
     - res_xhigh_po
     - 8 units of 0.35 x 13.6 um each side, 801 kOhm
     - gate bias from vbi
   * - M12P, M12N
     - M12
     - pfet_01v8_lvt
     - 5 fingers of 5 / 1 um
     - output source on vbp, 25 uA nominal
   * - M14P, M14N
     - M14
     - nfet_01v8
     - 6 fingers of 5 / 1 um
     - CMFB trim sink on vfb, 3 uA nominal
   * - RFP, RFN
     - RU
     - res_high_po
     - 15 units of 1.41 x 3.11 um each side
     - fixed pair, outp to ct to outn
   * - RS0P, RS0N and SW0
     - RU, SW0
     - res_high_po, pfet_01v8_lvt
     - 34 units each side, switch 10 fingers of 5 / 0.35 um
     - pair 0, b0
   * - RS1P, RS1N and SW1
     - RU, SW1
     - res_high_po, pfet_01v8_lvt
     - 26 units each side, switch 12 fingers of 5 / 0.35 um
     - pair 1, b1
   * - RS2P, RS2N and SW2
     - RU, SW2
     - res_high_po, pfet_01v8_lvt
     - 20 units each side, switch 16 fingers of 5 / 0.35 um
     - pair 2, b2
   * - RS3P, RS3N and SW3
     - RU, SW3
     - res_high_po, pfet_01v8_lvt
     - 15 units each side, switch 21 fingers of 5 / 0.35 um
     - pair 3, b3 (ninth setting)
   * - MPB0..MPB3, MNB0..MNB3
     - INVP, INVN
     - pfet_01v8, nfet_01v8
     - 2 / 0.15 um and 1 / 0.15 um, one finger
     - inverters from bi to the switch gate gbi
   * - MPR1, MNR1, MPR2, MNR2
     - INVP, INVN
     - pfet_01v8, nfet_01v8
     - 2 / 0.15 um and 1 / 0.15 um, one finger
     - two inverters from rs to rsi

The unit counts live in the count tables [pga_core.c1_units], [pga_core.rb_units] and [pga_core.load_units]. In the schematic each chain is one xschem vector instance (for example RFP[1:15] on the bus fp[1:14]), and the netlist names its units RFP[1] to RFP[15]. A resistor unit is netlisted from its M pin to its P pin, so RFP[1] runs from outp to fp[1] and RFP[15] from fp[14] to ct. pga_gm's Rs is unchanged (2 outer units on each side, 10 inner units).

Coupling and gate bias
----------------------

The two coupling capacitors are four matched 502 fF units each, meant to be placed side by side in one row. The top plate sits on the gate side, so the larger bottom-plate parasitic loads the driving filter and not the high-impedance gate. Each gate is biased from vbi through eight 100 kOhm res_xhigh_po units in series. vbi has no DC load, so the gates sit at vbi (0.717 V at tt with the stand-in replica, path.sp). From the unit values (2.01 pF, 801 kOhm) the high-pass corner is 99 kHz. At 2 MHz the divider of C1 against the gate of M1 costs 0.16 dB and the follower M1 a further 1.89 dB (path.sp, code 7, tt).

Output sources and trim
-----------------------

M8 carries 21.0 uA at tt with the outputs at VDD/2, 5 % over k I1 because its drain sits at VDD/2 while M6 sits near 0.18 V. M12 is five 5 uA fingers on vbp (24.8 uA at tt in noise_tt.sp), so M14 takes back the remaining 3.8 uA, which is 0.54 uA a finger and close to the 0.5 uA per finger that defines vfb. Both devices keep their saturation margin at the worst headroom corner (see the results).

Load array
----------

The counts and figures of this section and of Load switches come from the hand sizing that preceded pinsize's first pass (commit 7d669da), and are kept because they show how the counts were chosen. Every resistor of the array is the pga_gm unit RU, about 1.015 kOhm at tt, in series only. The fixed pair has 15 units a side, so the differential load at code 7 is 30.4 kOhm. Each switched pair is two chains of N units with its switch in the middle. With all four switches off, the pairs hang on the outputs at their full signal swing, but they carry no current.

The counts were chosen in two steps.

- The fixed pair sets the highest gain. With 13 units a side (the 27 kOhm of pinsize architecture, section Bandwidth, and pairs of 40, 30, 23 and 17 units), gains_tt.sp and gains_ss.sp gave code 7 at 19.2 dB at tt and 18.7 dB at ss, 85 C, 1.08 V, under the 19.5 dB aim at the worst corner. pga_gm's Rs at rs = 1 is set by its outer units, which its layout needs at 2 a side, so the load is the only handle left. With 15 units the worst of the 21 corners is 19.62 dB.
- The pairs then set the 2.5 dB steps. The output conductance of M8, M12 and M14 (about 280 kOhm differential in parallel, from zout.sp and the unit value) and the output capacitance both flatten the steps, so a pair must be more conductive than a bare 2.5 dB ratio of resistors asks. We fitted the gain of codes 7 to 4 to a load of the form G + g0 + jwC at tt, solved for the conductance of each pair that gives 2.5 dB steps, and rounded to whole units. For example, the b0 pair alone takes the bare resistor load down by 3.1 dB and the gain down by 2.48 dB.

The degeneration step (rs = 1 against rs = 0) is 10.1 dB at tt, larger than the 7.4 dB span of codes 7 to 4, so codes 4 and 3 stay in order with 2.29 dB or more between them at every sign-off corner. The ninth setting lies 2.4 dB below code 0.

Load switches
-------------

Each switch is a pfet_01v8_lvt of L = 0.35 um with its n-well on ct. Its gate is at 0 V when on and at vdd when off. Both ends sit at the output common mode, so the switch carries no differential signal, and its on-resistance adds to the pair it switches. At ss, 0 C, 1.08 V with both ends and the well at VDD/2, one 5 um finger is worth about 30.9 kOhm (9 fingers read 3.44 kOhm), and the finger counts are the smallest that keep each switch at or under 5 % of its pair at that corner.

.. list-table:: Switch on-resistance at ss, 0 C, 1.08 V, wells and both ends at VDD/2, gate at 0 V (benches/core_study/switch_ron.sp, ``python3 benches/core_study/run.py switch_ron``)
   :header-rows: 1

   * - switch
     - fingers
     - on-resistance (kOhm)
     - pair at the same corner (kOhm)
     - share
   * - SW0
     - 9
     - 3.44
     - 69.8 (70 units)
     - 4.92 %
   * - SW1
     - 12
     - 2.58
     - 53.8 (54 units)
     - 4.79 %
   * - SW2
     - 15
     - 2.06
     - 41.9 (42 units)
     - 4.92 %
   * - SW3
     - 20
     - 1.55
     - 31.9 (32 units)
     - 4.85 %

The rule is met at the corner it names, but ss is not the worst corner of these switches. `pinsize opcheck` weighs every load switch against its pair at all 21 corners, with its ends and well at the centre tap of the whole pga's operating point, and reports the other corners for information. In the CI run of commit b7e7496 the share peaks at sf, 0 C, 1.08 V, at 9.7 to 9.9 %, against 4.3 to 4.4 % at ss, 0 C, 1.08 V. With twice the fingers (18, 24, 30 and 40) every switch stayed under 5 % at every corner (4.5 % at sf, 0 C, 1.08 V, with the earlier CMFB amplifier), but the larger junctions behind the pair resistors take the lowest -3 dB bandwidth of corners.py from 4.74 to 4.40 MHz and code 7 down by 0.1 dB (a corners.py run on that sizing, which was not kept). The bandwidth row is binding after extraction, and the switch shares only move the pair loads by up to 9 % of one pair, so we keep the fingers that meet the rule at ss and carry the sf figure here (misses:load_switch_sf).

Over the 21 corners of corners.py every load step lies between 2.29 and 2.50 dB (the smallest at sf, 0 C, 1.08 V), and the step from code 4 to code 3 between 2.29 and 3.03 dB.

Decoding
--------

Each load bit drives one inverter (pfet_01v8 of 2 / 0.15 um over nfet_01v8 of 1 / 0.15 um) whose output gbi is the gate of SWi, so bi = 1 gives gbi = 0 and pair i is on. rs passes two such inverters to rsi, the gate of MSW in pga_gm. At ss, 0 C and 1.08 V with every bit low, gb0, gb3 and rsi (rs high) all sit at 1.080 V in headroom.sp.

Layout
------

layout/pga_core.tcl draws the cell in Magic from build/pga_core/params.tcl and places pga_gm as an instance of its own generated cell (read from build/gds/pga_gm.gds). The drawing procedures that both generators use are in layout/draw.tcl. The cell is about 103 x 127 um (13,129 um2, pga_core.area_um2 of ``signoff run signoff/pga.toml`` on the working tree of commit e5dbdee, which brought the wiring terms into the first pass; the clean-clone .ci/run of 6f63484 gave the same area). The checks and figures of this section come from that run, except where another is named. With the hand-tuned sizing of commit 8ed1a5e the cell was 100.44 x 127.33 um (12,789 um2).

.. image:: pga_core_layout.png

The picture is written by ``make pictures`` from build/gds/pga_core.gds.

The left column holds the MIM block above pga_gm. The right column holds, from the top, the gate-bias strings and the inverters, the load array, two rows of switches ([SW3 | SW0] and [SW2 | SW1]), and the row of M12 beside the row of M14.

- The load array is 8 rows of 29 units with a dummy at each row end, and 12 spare places filled with dummies. The units follow a path down the even columns and up the odd ones, so consecutive units of a chain are neighbours joined by metal1, and 13 jumpers on metal2, metal3 and metal4 join the runs. The second half of the path is the first half turned by 180 degrees, so every group side keeps its centroid on the array centre whatever the order of the runs. The runs are ordered so that P units fill both ends of the array and N units the middle, with the spares where P meets N. In differential mode a P node and an N node swing in opposite phase, so their coupling would load the outputs twice. pair 0, pair 1 and pair 2 have their P and N centroids exactly on the centre. The fixed pair and pair 3 have odd counts (15 a side), so their odd unit sits next to the centre and their P and N centroids lie 0.27 and 0.82 unit pitches apart (layout/check_centroid.py). Each group's centroid lies on the fixed pair's.
- The switch gates gb0 to gb3 and rsi cross the array on metal5, away from the chain nodes.
- Each switch has its own n-well with an n-tap ring on ct, as in the schematic, and no dummies. Its source and drain strips stay on li, with metal1 only at the vias to the tracks, which keeps the capacitance between api and ani low. The strips of M12 and M14 are drawn the same way.
- M12 is drawn P N N P P N N P P N (5 fingers a side cannot be exact, so P and N lie 0.1 finger off centre), M14 in an exact ABBA pattern, each row with a dummy at both ends.
- The coupling capacitors are a block of two columns of MIM units (2 x 4 now), P N N P down the left column from the bottom and the complement in the right, for any even count of at least 4 a side. The top plates are on gp and gn, the bottom plates on inp and inn.
- The ct pins of the array land on the metal2 lines over the switch rows' rings, and each line is drawn out to every landing at its height. With narrower switch rows a landing once fell beyond the line's end, which LVS caught as one unit end left off ct.
- The ports leave the cell on metal3: ct, vbp, vfb, outp, outn, vdd and vss at the bottom edge, where pga_bias sits in the top cell, and inp, inn, the code bits and vbi at the top edge. gp and gn carry metal4 labels, because the noise bench reaches them by name.

Three checks run on the GDS in ``make``:

- layout/check_guard_rings.py finds every gate of the twelve listed groups inside its ring (layout/guard_rings.toml; pga_gm's four groups are listed again, since the check flattens the cell).
- layout/check_centroid.py reads the instance names that the generator gives the load units (LOAD_GROUP_SIDE_K and LOAD_dummy_K, which Magic writes as GDS property 61). It fails unless every row begins and ends with a dummy, the P and N units of every group lie within one unit pitch of each other, and every group's centroid lies within one pitch of the fixed pair's. tests/test_centroid.py holds it to arrays of its own (tests/cases/centroid.py): shifts and splits of 0.99 and 1.01 pitch, a pair three pitches off, a dummy missing at either end, a garbled name, an array without the fixed pair, and a missing GDS.
- signoff's drc, lvs and pex of pga_core. LVS matches 275 devices and 15 ports after series and parallel merging (``signoff run signoff/pga.toml --only lvs,faults -v`` on the build of 8ed1a5e, since the CI run prints no device count).

The planted fault gain_resistor_open (tests/faults/gain_resistor_open.patch) leaves out the first metal1 link inside a run of pair 0's P side, which opens that chain. signoff's LVS of the patched copy reports 14 res_high_po against 13 and two unmatched nets (the same ``--only lvs,faults -v`` run), so the fault entry passes. Its second entry, gain_resistor_open_mc, rebuilds the whole pga with the same patch and must fail spec:mc_yield (doc/pga.rst).

Extraction study
----------------

``python3 benches/core_study/extracted.py`` extracts pga_core with ``signoff extract`` twice, with capacitance only (c) and with wire resistance too (rc), and runs the whole pga with each netlist of pga_core and the schematic of pga_bias (benches/core_study/extracted.sp): the gain of every code at 2 MHz and at 500 kHz, and the -3 dB bandwidth of code 7. The figures below are from ``make core-extract WORKERS=6`` (about 4 minutes) on the build of the sizing that first counted the wiring, the same build as the Layout figures. The decks run without the kit's .spiceinit, so their schematic gains lie about 0.05 dB under those of the sign-off runs, which have it.

.. list-table:: Code 7 (rs = 1) and code 3 (rs = 0), schematic, c and rc
   :header-rows: 1

   * - corner
     - figure
     - schematic
     - c
     - rc
   * - tt
     - code 7 at 2 MHz (dB)
     - 20.483
     - 20.194
     - 20.023
   * - tt
     - code 7 at 500 kHz (dB)
     - 20.951
     - 20.801
     - 20.661
   * - tt
     - code 3 at 500 kHz (dB)
     - 10.767
     - 10.618
     - 10.624
   * - tt
     - code 7 bandwidth (MHz)
     - 5.104
     - 4.633
     - 4.537
   * - ss, 85 C, 1.08 V
     - code 7 at 2 MHz (dB)
     - 19.836
     - 19.545
     - 19.385
   * - ss, 85 C, 1.08 V
     - code 7 at 500 kHz (dB)
     - 20.319
     - 20.169
     - 20.039
   * - ss, 85 C, 1.08 V
     - code 7 bandwidth (MHz)
     - 5.041
     - 4.579
     - 4.485

At tt the codes lose from 0.17 dB (code 0) to 0.46 dB (code 7) at 2 MHz. The terms below were fitted on the same study of the earlier sizing (commit d4175e7, code 7 at 19.821, 19.508 and 19.361 dB and a bandwidth of 4.971, 4.491 and 4.404 MHz, schematic, c and rc, at tt). The losses split into four terms:

- Gate capacitance. Every code loses 0.14 to 0.16 dB at 500 kHz with capacitance alone. gp and gn each carry about 8 fF to vss and 11.8 fF to each other, which counts twice in differential mode. Against the 2.01 pF of C1 the loss is worth about 37 fF more at each gate.
- Capacitance of the load chains. With every switch off, the four pairs hang on each output, and the wiring of their inner nodes loads the outputs. In the d4175e7 study code 7's bandwidth fell from 4.97 to 4.49 MHz with capacitance alone. Spread over the 94.7 units that the first pass counted on each output (the fixed pair a third), that is about 2.8 fF a unit, against 1.6 fF of the unit's own body. The first layout of the array put P and N units side by side and lines of other nets over it, and lost twice as much (4.06 MHz with c, 3.99 MHz with rc, commit 13b8a96).
- Resistance of the links between units. Magic puts 11.5 Ohm in each link within a column and about 21 Ohm in each turn from one column to the next, inside the units' heads, about 26 Ohm a unit. It scales the load and Rs alike, so the gains keep their ratio, and it lowers the output pole by about 2 %.
- Resistance in series with MSW. At rs = 1, rc loses 0.12 dB more than c at code 7, and code 3 does not move. After the links, about 66 Ohm is left in series with MSW, in the wiring of ta and tb.

The extracted bandwidth meets the 4 MHz row at both corners of the study (4.54 MHz at tt and 4.49 MHz at ss, 85 C, 1.08 V, rc). The sign-off judges it at every corner once the whole pga is laid out.

First-pass terms
----------------

The first pass (pinsize/first_pass.py) carries the four terms as the Wiring of the drawn cell (DRAWN): 2.76 fF on each output for every load unit counted there, 37 fF at each gate, 25.7 Ohm in series with every load and Rs unit, and 66 Ohm in series with MSW. A Design without them (NO_WIRING) gives the schematic's figures, which the tests against ngspice runs of the schematic use. The sizing's [origin] lists the terms it was made with.

Two choices changed with the terms:

- The output pole at tt is aimed at 1.10 times the 4 MHz row (BANDWIDTH_FACTOR), where 1.25 covered extraction too. Over the 21 corners the first pass puts the pole within about 2 % of its tt value, so the remaining 10 % is for the slow and hot corners and mismatch.
- The coupling divider may lose 0.4 dB (DIVIDER_LOSS_DB), counting the gate wiring, where 0.2 dB counted the gate of M1 alone. At 0.2 dB the 37 fF of wiring asked for 6 coupling units a side, which take pga_core from 12,789 to 16,264 um2 (a sixth of the PGA's 20,000 um2 area goal). The extra 0.2 dB costs 2.3 % of input noise, and the loads make up the gain. The worst noise on the schematic went from 31.58 to 30.74 nV/rtHz with the new sizing against the 40 nV/rtHz row, because the other choices moved too. The count is now rounded up to an even number of at least 4, which the MIM block needs.

With the terms the first pass keeps I1 at 10 uA, 4 coupling units and 8 gate-bias units, and gives a unit of 3.11 um, a fixed pair of 15 units and pairs of 34, 26, 20 and 15. The refinement kept the first pass's own choices (trial 0, 40 of 40 Monte Carlo samples).

The first pass against the study at tt, on this sizing:

.. list-table:: First pass (DRAWN and NO_WIRING) against the extraction study at tt
   :header-rows: 1

   * - figure
     - first pass, no wiring
     - study, schematic
     - first pass, wiring
     - study, rc
   * - code 7 at 2 MHz (dB)
     - 20.49
     - 20.483
     - 20.02
     - 20.023
   * - code 3 at 2 MHz (dB)
     - 10.11
     - 10.309
     - 9.76
     - 10.001
   * - code 0 at 2 MHz (dB)
     - 2.49
     - 2.695
     - 2.29
     - 2.530
   * - code 7 pole against -3 dB bandwidth (MHz)
     - 5.02
     - 5.104
     - 4.40
     - 4.537

The change from schematic to rc comes out at -0.47, -0.35 and -0.20 dB for codes 7, 3 and 0 against -0.46, -0.31 and -0.17 dB in the study, and the pole falls by 12.4 % against 11.1 % for the bandwidth. tests/test_first_pass.py holds the code-7 change within 0.05 dB of the study and the pole's ratio within 0.03 of the bandwidth's.

Testbenches
-----------

The study decks are in benches/core_study. Each deck takes the kit library, the process corner and the temperature as the placeholders @LIB@, @CORNER@ and @TEMP@, and the supply as @VDD@ where it has one. standins.inc takes the project root as @ROOT@, so that it includes the netlists that ``make views`` writes into design/ from the sizing. benches/core_study/run.py fills them from a corner of signoff/pga.limits.toml, with the kit library that pinsize.spice.kit_lib() finds under PDK_ROOT, and runs each deck with one thread in build/core_study/DECK/CORNER/. Without ``--corner`` each deck runs at the corner it was written for.

.. list-table::
   :header-rows: 1

   * - deck
     - default corner
     - figures
   * - headroom.sp
     - ss_cold_low (ss, 0 C, 1.08 V)
     - saturation margin and current of M12 and M14 at code 7, decoder levels
   * - path.sp
     - tt (tt, 27 C, 1.2 V)
     - gate bias and the gain of code 7 along the signal path at 2 MHz
   * - switch_ron.sp
     - ss_cold_low (ss, 0 C, 1.08 V)
     - on-resistance of each load switch against its pair
   * - units.sp
     - tt (tt, 27 C, 1.2 V)
     - values of the RU, RB and C1 units
   * - zout.sp
     - tt (tt, 27 C, 1.2 V)
     - output resistance and capacitance of one side at code 7

For example, ``python3 benches/core_study/run.py`` runs every deck at its own corner, and ``python3 benches/core_study/run.py zout --corner ss_hot_low`` runs zout.sp at ss, 85 C, 1.08 V.

standins.inc holds pga_core with stand-ins for pga_bias, all from ideal sources and single devices:

- vbp is the gate of one diode-connected pfet_01v8_lvt finger (5 / 1 um) fed with 5 uA;
- vbi is the gate of one diode-connected M1 finger (nfet_01v8_lvt, 5 / 0.5 um) at 2.5 uA over 72 kOhm;
- vfb is a controlled source at the gate voltage of one diode-connected M14 finger at 0.5 uA plus 20 times (v(ct) - VDD/2).

The input is a differential source around VDD/2 and each output has 2 pF to ground. The supply current of pga_core is read through its own 0 V source. A deck sets a code with its bits (b0 first, rs high for codes 7 to 4) and reads the differential gain at 2 MHz. "Code 8" in the tables is the ninth setting, all four pairs on with rs low.

The first study also had gains_tt.sp, gains_ss.sp and gains_ff.sp (gain of every code and code-7 bandwidth at one corner each), corners.py (the same deck at the 21 sign-off corners), noise_tt.sp (noise and supply current of code 7) and pga_tt.sp (the whole pga at tt). These decks have been retired, because the sign-off benches now measure the same figures on the whole pga at every corner:

- the amp bench (``signoff sim signoff/pga.toml amp --schematic``) measures the gain of every code at 2 MHz, the code-7 bandwidth, the supply current and the output common mode;
- the noise bench (``signoff sim signoff/pga.toml noise --schematic``) measures the input-referred and output noise of code 7 at 2 MHz.

Note that gains_*.sp, corners.py and noise_tt.sp ran pga_core with the stand-in bias above, where the sign-off benches run the whole pga with pga_bias.

Results
-------

The figures of this section came from runs at commit 7d669da (pga_core sizing fingerprint beae492b3c646cec), except those of the whole pga, which came from commit adb839c. The figures of retired decks are kept as they were quoted.

Gain at 2 MHz
~~~~~~~~~~~~~

.. list-table:: Gain in dB with the stand-in bias (gains_tt.sp, gains_ss.sp and gains_ff.sp at commit 7d669da, now measured by the amp bench)
   :header-rows: 1

   * - code
     - b[3:0]
     - rs
     - tt, 27 C, 1.2 V
     - ss, 85 C, 1.08 V
     - ff, 0 C, 1.2 V
   * - 7
     - 0000
     - 1
     - 20.19
     - 19.69
     - 20.26
   * - 6
     - 0001
     - 1
     - 17.72
     - 17.25
     - 17.78
   * - 5
     - 0011
     - 1
     - 15.22
     - 14.77
     - 15.28
   * - 4
     - 0111
     - 1
     - 12.77
     - 12.34
     - 12.83
   * - 3
     - 0000
     - 0
     - 10.10
     - 9.97
     - 10.08
   * - 2
     - 0001
     - 0
     - 7.62
     - 7.52
     - 7.59
   * - 1
     - 0011
     - 0
     - 5.13
     - 5.05
     - 5.10
   * - 0
     - 0111
     - 0
     - 2.67
     - 2.61
     - 2.64
   * - 8 (ninth)
     - 1111
     - 0
     - 0.23
     - 0.17
     - 0.19

The output common mode in these runs is 600.2 mV at tt and ff and 540.4 mV at ss, 1.08 V, held by the stand-in of vfb.

The same bench at all 21 sign-off corners (corners.py at commit 7d669da, now measured by the amp bench) gave code 7 between 19.62 dB (fs, 85 C, 1.08 V) and 20.26 dB (ff, 0 C, 1.2 V), code 0 at 2.93 dB or less, the gains in order at every corner, and at least 2.29 dB between codes 4 and 3.

Bandwidth, noise, current and headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows of gains_tt.sp, gains_ss.sp, gains_ff.sp and corners.py are now measured by the amp bench (bw_mhz, the code-7 bandwidth of the whole pga), the noise rows of noise_tt.sp by the noise bench (irn_nv and onoise_nv), and the supply-current row of noise_tt.sp by the amp bench (idd_ua, the supply current of the whole pga).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - deck
   * - -3 dB bandwidth of code 7, tt, 27 C, 1.2 V
     - 4.92 MHz
     - gains_tt.sp
   * - -3 dB bandwidth of code 7, ss, 85 C, 1.08 V
     - 4.78 MHz
     - gains_ss.sp
   * - -3 dB bandwidth of code 7, ff, 0 C, 1.2 V
     - 5.00 MHz
     - gains_ff.sp
   * - lowest -3 dB bandwidth of code 7 over the 21 corners
     - 4.74 MHz (ss, 85 C, 1.2 V)
     - corners.py
   * - output resistance of one side at code 7, tt
     - 13.7 kOhm
     - zout.sp
   * - capacitance of one output at code 7, tt, with the 2 pF load
     - 2.41 pF
     - zout.sp
   * - output pole at code 7, tt
     - 4.81 MHz
     - zout.sp
   * - input-referred noise at 2 MHz, code 7, tt
     - 25.4 nV/rtHz
     - noise_tt.sp
   * - output noise at 2 MHz, code 7, tt
     - 259 nV/rtHz
     - noise_tt.sp
   * - supply current of pga_core, tt, 1.2 V
     - 69.3 uA
     - noise_tt.sp
   * - current of M8, M12, M14 (one side), tt
     - 21.0, 24.8, 3.8 uA
     - noise_tt.sp
   * - M12 at ss, 0 C, 1.08 V: vsd, vdsat, margin
     - 540, 160, 379 mV
     - headroom.sp
   * - M14 at ss, 0 C, 1.08 V: vds, vdsat, margin
     - 540, 47, 494 mV
     - headroom.sp
   * - current of M12 and M14 at ss, 0 C, 1.08 V
     - 24.1 and 4.3 uA
     - headroom.sp

The unit values behind the tables come from units.sp at tt, 27 C: RU 1.015 kOhm, RB 100.1 kOhm and C1 502.4 fF.

The whole pga
~~~~~~~~~~~~~

pga_tt.sp ran the whole pga (pga_core with the real pga_bias from design/pga_bias/pga_bias.spice, bias sizing fingerprint 3076e4f72d45dc45) at tt, 27 C, 1.2 V with 2 pF on each output. The figures below came from ``ngspice -b pga_tt.sp`` at commit adb839c. The deck has been retired, and the amp bench now measures the gain of every code, the output common mode and the supply current of the whole pga at every corner.

.. list-table:: Whole pga, tt, 27 C, 1.2 V (pga_tt.sp at commit adb839c)
   :header-rows: 1

   * - code
     - gain at 2 MHz (dB)
     - against the stand-in bench (dB)
   * - 7
     - 20.22
     - +0.03
   * - 6
     - 17.75
     - +0.03
   * - 5
     - 15.26
     - +0.04
   * - 4
     - 12.81
     - +0.04
   * - 3
     - 10.13
     - +0.03
   * - 2
     - 7.65
     - +0.03
   * - 1
     - 5.16
     - +0.03
   * - 0
     - 2.71
     - +0.04
   * - 8 (ninth)
     - 0.27
     - +0.04

The output common mode is 600.2 mV at every code, 0.2 mV above VDD/2, with vcm_ref at 600.1 mV and ct at 598.0 mV. The whole pga draws 104.6 uA from the supply (pga_core takes 69.3 uA of it in noise_tt.sp).

Not met
-------

These points concern the hand sizing of commit 7d669da.

- pinsize architecture (section Bandwidth) puts the output pole at 5 MHz or more at tt, counting about 0.2 pF of the block's own per output. The block's own capacitance is 0.41 pF per output, mostly the body capacitance of the load units that hang on each output with their pairs off (99 units a side) and the drains of M8, M12, M14 and the switches. With 15 units in the fixed pair the pole is 4.81 MHz and the -3 dB bandwidth 4.92 MHz at tt. We keep 15 units because code 7 is aimed at 19.5 dB or more at the worst corner before extraction. With 14 units (and pairs of 33, 26, 20 and 15 units), gains_tt.sp and gains_ss.sp gave a bandwidth of 5.27 MHz at tt but code 7 at 19.24 dB at ss, 85 C, 1.08 V. Either choice keeps the sign-off rows of 18 dB and 4 MHz with margin at schematic level.
- The whole pga drew 104.6 uA at tt, 1.2 V in pga_tt.sp at commit adb839c, over the design target of 100 uA. pga_core takes 69.3 uA of it. M12 comes in whole 5 uA fingers, so each side carries 3.8 uA of trim where pinsize architecture (section Current budget) counts 2 uA, which is 3.6 uA over that budget for the two sides.
- The load switches meet the 5 % rule with little to spare (4.79 to 4.92 % in switch_ron.sp), because each has the smallest finger count that meets it, and they reach 9.9 % at sf, 0 C, 1.08 V (misses:load_switch_sf, see Load switches).
