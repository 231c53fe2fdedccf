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

The size, area and wiring capacitance come from signoff's report of each cell configuration (``CELL.area_um2``, ``CELL.wiring_fF``) and from the GDS bounding box. The squarer pair and the subtractor are set beside their one-row drawing of the second revision, which ``signoff run signoff/vinpowertrip_core.toml --only drc,lvs,pex`` measured on the scripts before the redraw. The bias, buffer and comparator were not drawn before.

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
     - 151.4 x 174.3
     - 1.15
     - 26,388
     - 1300
     - not drawn
   * - comparator
     - 4
     - 59.7 x 79.0
     - 1.32
     - 4,710
     - 210
     - not drawn
   * - all five
     -
     -
     -
     - 132,288
     - 4539
     - 424,618 um2 for the two drawn cells

The five cells take 0.132 mm2 against the plan's 0.15 mm2, and the squarer pair 0.075 mm2 against 0.08 mm2. The bias cell is 16 % over its working share of 0.005 mm2, because its long units (XMNC 1 x 48 um, XMPC 1.4 x 24 um, XMM1 and XMM2 1 x 20 um) set its width, and a fourth row would have needed XMM1 in a well of its own. The buffer is drawn once and placed twice by the top level.

Every cell has zero errors in the kit's KLayout deck, matches its schematic in LVS, passes the LEF check (size, each pin on its own net's metal, all metal under a PIN or OBS) and has no violation of our own LU.b and wide-metal spacing check (``tools/kit_rules.py``). The rows of the cell configurations, from ``make core`` on this revision:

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

RESULTS_PENDING
