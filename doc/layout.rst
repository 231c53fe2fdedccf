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
     - 196,890 um2
     - 78,287 um2
   * - LU.b and wide-metal spacing (``tools/kit_rules.py``)
     - no violation
     - no violation

The core bench feeds the two extracted cells through Norton sources and bench mirrors that stand in for the buffers, with their bias from the bias cell, and reads the product at pmon over the nine-by-nine grid at full scale. Its worst product error (row core_function, at most 6 %) is 2.7 % at typ and 4.7 % at fast_hot_low, extracted.

Extracted against schematic
---------------------------

One whole run of the block's configuration was made with the two drawn cells extracted (``signoff run signoff/vinpowertrip.toml`` with their layout keys) and the other three cells on the schematic. It gave these figures at code 3, beside the schematic ones (``signoff sim ... --samples 0``, same commit):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - trip delay, schematic (ns)
     - 129.8
     - 102.5
     - 157.1
     - 133.4
   * - trip delay, extracted core (ns)
     - 154.6
     - 123.3
     - 183.1
     - 150.3
   * - bandwidth, schematic (MHz)
     - 13.8
     - 14.6
     - 11.4
     - 11.1
   * - bandwidth, extracted core (MHz)
     - 9.69
     - 10.48
     - 8.38
     - 8.37

The long row adds wiring capacitance on every net of the core, which costs about a quarter of the bandwidth and 20 ns of delay. Both rows keep their limits. The same run could not give the trip point, the loop margins or the saturation margins extracted: the trip sweeps of 5 of 120 samples rose at 30 % of full scale at the start of a sweep segment (fixed since in the benches, Design failures, F22), and the loop and margin benches find devices by the schematic's names and net order, which the extracted netlist does not keep. The block's configuration therefore stays on the schematic, and the extracted rows of the block are listed in signoff/pending.
