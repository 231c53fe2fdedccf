Layout
======

Every leaf cell is drawn by one short Magic script (``layout/CELL.tcl``) on the placement and wiring procedures of ``layout/rows.tcl``. ``make layout`` writes ``build/layout/CELL/CELL.gds`` and, from it, the LEF abstract ``CELL.lef`` (``tools/lef.py``). ``make core`` runs our own kit-rule check on every cell and then the four cell configurations: ``signoff/vinpowertrip_core.toml`` (squarer pair and subtractor), ``signoff/vinpowertrip_bias.toml``, ``signoff/vinpowertrip_buffer.toml`` and ``signoff/vinpowertrip_comparator.toml``. Each runs DRC in KLayout, LVS in Magic and netgen, the LEF check, capacitance extraction, the bench of its own row at the four corners of its lock file, and its planted faults. The block's configuration lists all five cells with their layouts, so every bench of the block runs on extracted cells. The top level stays hand-written SPICE, with an estimated 20 fF on each net between cells. Nothing under ``build/`` is committed. The pictures in this folder are drawn from those files by ``make pictures``.

.. image:: layout_floorplan.png

How the cells are drawn
-----------------------

A cell is two to four rows of single-finger units from the kit's generators, one unit per finger of the schematic device. Units that share a bulk share one guard ring: a substrate ring around an NMOS group, and an n-well with its tie ring around a PMOS group whose bulk is vdd. A unit whose bulk is tied to a moving source keeps a ring and a well of its own (the loop devices M1 to M4 and the s1 feed's replica LP in the squarer pair, the replica XPR in the subtractor, MM2 of the bias cell). The buffer's NMOS followers XBN and XFN, whose bulk is their own source, sit in isolated p-wells on nBuLay inside an n-well ring tied to vdd.

Drains, sources and ring taps drop on metal4 to metal3 tracks in the channel below their row, and gates rise the same way to the channel above. Each track runs only over its own pins, and tracks whose spans do not overlap share a lane. A net with tracks in more than one channel is joined by a metal4 strap in a free column. Ports are labelled at the left end of one of each net's tracks, and the LEF takes the metal under each label as its pin and puts the rest of the metal under OBS.

Matched groups keep the orders of the first drawing, now folded into rows:

- the two loops' M2, M3 and M4 and the shared M1 common-centroid about M1 with dummies at the ends, and the loop sinks N2s, N2d and N1 likewise;
- each I3 diode D3 interleaved finger by finger with its copy C3, the I3d copy XI1 with the I3s copies XS1 and XS2 and the replica's XIR, and the inverting mirror XPI with XP1, XP2 and XPR, with dummies at the ends;
- the bias cell's master XMN0 and its copy XMN1 common-centroid (dummy, MN0, MN1, MN1, MN0, dummy), and the PMOS master XMP0 between dummies;
- the buffer's core units and output legs interdigitated in one PMOS row and two mirrored NMOS rows, with dummies;
- the comparator's vbn sinks and vbp sources each between dummies.

The F1 feed of the squarer pair now sits between the two halves of its replica LP instead of interleaved with it, because LP needs its own well on s1. The capacitors are arrays of 30 um units under one plate connection: sixteen units for each error-node capacitor (120.2 um square in all), four for the c2 capacitor. They lie in the squarer pair's bottom row, below the loops they load, so the s2-loop nets stay short. The p+ poly resistors are straight pieces in series chains inside one substrate ring, the squarer pair's gate-shift resistor RL in nine 48 um pieces and the buffer's two 16-piece chains (RN, RP). Magic leaves the EXTBlock layer out of the GDS it writes, so ``tools/extblock.py`` adds it over every p+ poly resistor before the checks.

The design failures of this drawing are F61 to F66, F70 to F73 and F80 in doc/failures.rst.

Cells
-----

The size, area and wiring capacitance come from signoff's report of each cell configuration (``CELL.area_um2``, ``CELL.wiring_fF``) in the CI run of commit 28d3d46 (``bash .ci/run`` on a clean clone) and from the GDS bounding box. The squarer pair and the subtractor are set beside their one-row drawing of the second revision, which ``signoff run signoff/vinpowertrip_core.toml --only drc,lvs,pex`` measured on the scripts before the redraw. The bias, buffer and comparator were not drawn before.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rows
     - Size (um)
     - Aspect ratio
     - Area (um2)
     - Wiring (fF)
     - One-row drawing: size, area, wiring
   * - squarer_pair
     - 3
     - 325.0 x 230.0
     - 1.41
     - 74,761
     - 1669
     - 2032 x 153 um (13.3 : 1), 310,627 um2, 2405 fF
   * - subtractor
     - 4
     - 206.1 x 100.1
     - 2.06
     - 20,625
     - 1121
     - 832 x 137 um (6.07 : 1), 113,991 um2, 2022 fF
   * - bias
     - 3
     - 103.2 x 56.2
     - 1.84
     - 5,804
     - 239
     - not drawn
   * - buffer
     - 4
     - 151.4 x 172.2
     - 1.14
     - 26,070
     - 1288
     - not drawn
   * - comparator
     - 4
     - 59.7 x 74.1
     - 1.24
     - 4,418
     - 188
     - not drawn
   * - all five
     -
     -
     -
     - 131,678
     - 4505
     - 424,618 um2 for the two drawn cells

The five cells take 0.132 mm2 against the plan's 0.15 mm2, and the squarer pair 0.075 mm2 against 0.08 mm2. The bias cell is 16 % over its working share of 0.005 mm2, because its long units (XMNC 1 x 48 um, XMPC 1.4 x 24 um, XMM1 and XMM2 1 x 20 um) set its width, and a fourth row would have needed XMM1 in a well of its own. The buffer is drawn once and placed twice by the top level.

Every cell has zero errors in the kit's KLayout deck, matches its schematic in LVS, passes the LEF check (size, each pin on its own net's metal, all metal under a PIN or OBS) and has no violation of our own LU.b and wide-metal spacing check (``tools/kit_rules.py``). The rows of the cell configurations, from the same CI run (the four cell configurations that ``make core`` runs, each SIGNOFF PASS):

.. list-table::
   :header-rows: 1

   * - Row (configuration)
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - core_function (core) (%)
     - at most 6
     - 2.366
     - 2.715
     - 4.193
     - 4.567
   * - bias_copy_error (bias) (%)
     - at most 5
     - 0.308
     - 0.447
     - 0.547
     - 0.229
   * - buffer_function, code 0 / 3 (buffer) (%)
     - at most 6
     - 1.421 / 0.536
     - 0.845 / 0.269
     - 5.882 / 2.806
     - 5.591 / 2.758
   * - comparator_hysteresis (comparator) (%)
     - 3 to 8
     - 4.9
     - 4.75
     - 5.1
     - 5.1

The buffer's row is close to its limit at fast_hot, code 0, where the NMOS legs fall 1.47 uA short at +FS. The schematic gives the same figure, so it is a DC error of the circuit and not of the drawing. The buffer and comparator configurations take their bias from the drawn bias cell, extracted as well.

Block rows with every cell drawn
--------------------------------

The block's run with every cell extracted is the CI run of commit 28d3d46 (``bash .ci/run`` on a clean clone, which runs ``signoff run signoff/vinpowertrip.toml`` and the four cell configurations; 51 min 51 s of wall time and 393 min of CPU on this 8-core machine, SIGNOFF PASS for all five configurations). Beside it is the last whole sign-off with only the squarer pair and the subtractor drawn and the bias, buffer and comparator on their schematics with estimated wire loads (``make signoff`` on the third revision's circuit, Corners and crossings, Whole run with the core drawn). Code 3 unless the row says otherwise; each cell gives the core-only figure, then the figure with every cell drawn.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow_cold
     - fast_hot
     - fast_hot_low
     - slow_cold_fast_cap
   * - trip_point, mean ± 3 sigma of 30 samples (%)
     - 44.59 to 55.48; 44.82 to 55.48
     - 43.33 to 55.30; 43.63 to 55.33
     - 44.09 to 53.38; 44.22 to 53.36
     - 43.69 to 52.96; 43.84 to 52.88
     - not run
   * - trip_point_code0 (%)
     - 44.65 to 57.57; 45.33 to 56.82
     - 43.11 to 57.18; 43.86 to 56.43
     - 42.46 to 54.01; 43.04 to 53.16
     - 42.09 to 53.42; 42.65 to 52.58
     - not run
   * - trip_sigma, code 3 / code 0 (%)
     - 1.815 / 2.154; 1.777 / 1.915
     - 1.995 / 2.346; 1.951 / 2.095
     - 1.549 / 1.926; 1.522 / 1.686
     - 1.544 / 1.887; 1.507 / 1.656
     - not run
   * - trip_delay (ns)
     - 196.6; 233.3
     - 158.7; 188.8
     - 234.1; 273.0
     - 195.7; 229.3
     - 154.2; 183.6
   * - hysteresis (%)
     - 4.9; 4.8
     - 4.8; 4.7
     - 5.0; 5.0
     - 5.0; 5.0
     - 4.8; 4.7
   * - supply_shift (%)
     - 0.6; 0.65
     - 0.7; 0.7
     - 0.4; 0.4
     - 0.4; 0.4
     - 0.7; 0.7
   * - bandwidth, least of the corner and -40 C, 3.6 V (MHz)
     - 11.07; 8.327
     - 12.24; 8.608
     - 9.068; 7.189
     - 9.068; 7.135
     - 13.56; 10.43
   * - function_corners, worst code (%)
     - 2.172; 2.168
     - 2.578; 2.573
     - 3.907; 3.923
     - 4.151; 4.157
     - 2.578; 2.573
   * - loop_stability (deg)
     - 52.66; 53.00
     - 52.25; 53.55
     - 54.27 at the corner, none at -40 C, 3.6 V; 51.80
     - 54.68 at the corner, none at -40 C, 3.6 V; 51.80
     - 52.13; 52.13
   * - current_source_margin, code 0 / 3 (mV)
     -
     - 178.7 / 178.7; 178.7 / 178.7
     -
     -
     -
   * - thd_transistors / thd of the model (%)
     - 0.477 / 0.373; 0.558 / 0.373
     - 0.407 / 0.267; 0.572 / 0.267
     - 0.799 / 0.797; 0.948 / 0.796
     - 0.780 / 0.759; 0.806 / 0.758
     - 0.386 / 0.267; 0.436 / 0.267
   * - overload, powerup, reference (wrong points or cases)
     - 0, 0, 0; 0, 0, 0
     - 0, 0, 0; 0, 0, 0
     - 0, 0, 0; 0, 0, 0
     - 0, 0, 0; 0, 0, 0
     - 0, 0, 0; 0, 0, 0

The quiescent current at typ is 267.6 uA in both runs, and function_typical reads 2.172 % and 2.168 % (code 3). Drawing the bias, buffer and comparator cost the multiplier 1.9 to 3.6 MHz of bandwidth (8 MHz, the plan's target, is now missed at fast_hot and fast_hot_low, while the row's limit of 5 MHz keeps 2.1 MHz in hand) and added 29 ns to 39 ns of trip delay, which leaves 27 ns to the limit at fast_hot. The THD of the transistors rose most at slow_cold and fast_hot, and at fast_hot it keeps 0.05 % to its limit. The buffer's 1.3 pF of wiring, spread over its gate lines, gate-shift taps and follower nodes, costs most of this: with the buffer on its schematic and the rest drawn, the first drawing read 10.82 MHz and 229.1 ns at typ against 7.47 MHz and 270.3 ns with it drawn (Design failures, F92, which gives the order of the rows that brought the trip delay at fast_hot from 321.6 ns to 273.0 ns). The loop margins stay above 50 degrees at every corner, within 1.3 degrees of the core-only run at typ, slow_cold and slow_cold_fast_cap. At the fast corners the two runs are not alike: the core-only run found no operating point at -40 C, 3.6 V and gave the corner alone, while this run also reads that condition (Design failures, F90) and gives the least of both.

The DC rows (trip point, sigma, hysteresis, supply shift, function, margin) do not see capacitance. Their small moves come from the extracted devices, which carry the drain and source areas and perimeters of the drawing and ``pre_layout=0`` where the schematics leave both to the model, and, in the mismatch rows, from the draws: the extracted cells list their devices in another order than their schematics, so the fixed seeds fall on other devices. We have not run the two causes apart. With 30 samples a sigma is known to about 13 % (one standard error), and the code-3 sigma fell by 1.7 % to 2.4 %, the code-0 sigma by 11 % to 12.5 %. trip_sigma, a stretch row at 1.5 %, is missed at every corner in both runs.
