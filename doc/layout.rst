Drawn core
==========

The squarer pair and the subtractor are drawn by one Magic script each (``layout/squarer_pair.tcl`` and ``layout/subtractor.tcl``), which share the placement and wiring procedures of ``layout/rows.tcl``. ``make layout`` writes ``build/layout/CELL/CELL.gds``, and ``make core`` checks it with our own kit-rule script and then runs ``signoff run signoff/vinpowertrip_core.toml`` (DRC in KLayout, LVS in Magic and netgen, capacitance extraction, and the core bench on the extracted netlists). Nothing under ``build/`` is committed. The two pictures in this folder are drawn from those files by ``make pictures`` (``tools/layout_png.py``).

How the cells are drawn
-----------------------

Every device is placed as single-finger units from the kit's generator, one unit per finger of the schematic device, each in a guard ring of its own. A PMOS unit therefore sits in its own n-well, which the loop devices need because their bulk is tied to their source. All units stand on one row. Drains, sources and ring taps drop on metal4 to metal3 tracks below the row, one track per net, and gates rise the same way to tracks above it. Each track runs only over its own pins, at a 1.6 um pitch. A net that has both a lower and an upper track is joined by a metal4 strap in a free column, either one of the columns left between groups of the row or one left of the cell, whichever adds the least track. Ports are labelled at the left end of their tracks.

We first ran every track from the left end of the cell and strapped every two-sided net beyond the last capacitor. Each net then carried 0.7 pF to 1 pF, and the extracted s2 loops kept 4 degrees of phase margin (Design failures, F38). The groups are now ordered so that the s2 loops' nets stay short: the s1 feed's resistor chain and capacitor sit beside F1 at the left end, then F1, the I3 diodes and copies, the two s2 feeds, the loop devices and their sinks, each group followed by its strap columns.

Matching comes from the order of the units along the row:

- the two loops' M2, M3 and M4 and the shared M1 are common-centroid about M1, two units each, with a dummy at each end, and so are the loop bias sinks N2s, N2d and N1;
- each I3 diode D3 is interleaved finger by finger with its copy C3, the I3d copy XI1 with the I3s copies XS1 and XS2, and the inverting mirror XPI with XP1 and XP2, with dummies at the ends;
- the feed F1 is interleaved with its replica LP, each feed F2 has its diode B in the middle, and the y copies of the subtractor alternate with their diodes.

Capacitors larger than the generator's 30 um limit are drawn as units of the same total area in parallel (ten 30 x 30.085 um units for each 95 um error-node capacitor, four 25 um units for the 50 um c2 capacitor). Resistors are straight. The gate-shift resistor RL is nine 48 um pieces in series in both the schematic and the layout (Design failures, F25). Magic leaves the EXTBlock layer out of the GDS it writes, so ``tools/extblock.py`` adds it over every p+ poly resistor before the checks.

The row is long (about 1.55 mm for the squarer pair, half of it capacitors, and 0.77 mm for the subtractor), because the scripts use no router and every net gets a track of its own.

Results
-------

``signoff run signoff/vinpowertrip_core.toml``, on the layouts of this commit:

.. list-table::
   :header-rows: 1

   * - Check
     - squarer_pair
     - subtractor
   * - DRC (kit deck, KLayout)
     - no error
     - no error
   * - LVS (Magic, netgen)
     - match
     - match
   * - area
     - 236,620 um2
     - 93,026 um2
   * - LU.b and wide-metal spacing (``tools/kit_rules.py``)
     - no violation
     - no violation

The core bench feeds the two extracted cells through Norton sources and bench mirrors that stand in for the buffers, with their bias from the bias cell, and reads the product at pmon over the nine-by-nine grid at full scale. Its worst product error (row core_function, at most 6 %) is 2.71 % at typ, 3.22 % at slow_cold, 4.32 % at fast_hot and 4.70 % at fast_hot_low, extracted.

Extracted against schematic
---------------------------

The block's configuration lists the two drawn cells with their layouts, so ``signoff run signoff/vinpowertrip.toml`` simulates them extracted and the bias, buffer and comparator cells on the schematic. The loop and margin benches read the extracted cells by gate and pair of nets, because Magic names every finger as a device of its own and lists drain and source in either order (README, Benches of our own). The table sets the last whole run on the schematic alone (commit f8ab79d, before the reference-good leg) beside the run with the core extracted (``make signoff`` on this revision), at code 3:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - trip point, mean ± 3 sigma, schematic (%)
     - 46.0 to 54.6
     - 44.9 to 54.4
     - 45.5 to 53.0
     - 45.0 to 52.5
   * - trip point, mean ± 3 sigma, core extracted (%)
     - 45.82 to 54.61
     - 44.71 to 54.44
     - 45.48 to 52.83
     - 45.09 to 52.35
   * - trip sigma, schematic (%)
     - 1.44
     - 1.59
     - 1.26
     - 1.25
   * - trip sigma, core extracted (%)
     - 1.466
     - 1.621
     - 1.225
     - 1.208
   * - trip delay, schematic (ns)
     - 128.8
     - 101.9
     - 152.5
     - 124.6
   * - trip delay, core extracted (ns)
     - 139.3
     - 108.9
     - 164.7
     - 131.9
   * - bandwidth, schematic (MHz)
     - 13.8
     - 14.6
     - 11.6
     - 11.4
   * - bandwidth, core extracted (MHz)
     - 12.97
     - 13.84
     - 10.95
     - 10.78
   * - loop margin, schematic (deg)
     - 58.4
     - 58.6
     - 58.3
     - 58.1
   * - loop margin, core extracted (deg)
     - 48.93
     - 47.94
     - 51.91
     - 51.66

The first drawing, with every track along the whole cell, cost a quarter of the bandwidth and 20 ns to 30 ns of delay, and left the s2 loops 4 degrees of margin (Design failures, F38). With the tracks over their own pins the wiring moves the trip point and its sigma by less than the sampling spread of 30 samples, and the loop margin is what the core costs most, about 10 degrees at the cold corners. Every row keeps its limit.
