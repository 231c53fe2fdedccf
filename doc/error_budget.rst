Error budget
============

The untrimmed trip point spreads with the mismatch of every copy on its way to the comparator node. A product error dP at that node moves the rising crossing by 100 dP / IB per cent of full scale, because with Iy at full scale the product grows by IB/100 for every per cent of Ix. The budget is taken at code 3 and the trip point (Ix = FS/2, Iy = FS), where x is 1.5 IB in the sum loop and -0.5 IB in the difference loop. There the comparator node nets four currents:

.. list-table::
   :header-rows: 1

   * - Term
     - Device
     - Current at typ
   * - I3s, sunk
     - XS1, five fingers of D3s
     - 3.1 uA
   * - I3d, sourced
     - XP1, from XI1 (2.2 I3d) through the PMOS mirror XPI
     - 22.8 uA
   * - 2k x_y, sunk
     - XO2N of the y buffer
     - 24.8 uA
   * - IB/2 limit, sourced
     - XLIM
     - 5.2 uA

So a 1 % error in the I3d or the y term moves the trip by about 2.3 to 2.5 points, while the same error in I3s moves it by 0.3.

The operating points, the sigma lines, the one-cell runs and the trip runs of this page come from the circuit of the third revision (the buffer's low-voltage diodes, the s2 feed floors and the replica gate of the I3d cascode, beside the squarer pair of the second revision and the reference-good leg). The sections on sizing against the poles and on the systematic lines were made before the squarer pair of the second revision was merged, on the buffer, subtractor and bias as they stand with the first squarer pair scaled to k = 1.25, and have not been rerun.

How the budget is computed
--------------------------

``tools/budget.tcl`` reads the widths and lengths from the netlists that xschem builds and the current and gm of every device it needs from the ``budget_op`` bench, which runs the whole block at the trip point. ``make budget`` runs that bench at typ and slow_cold and keeps the two operating points in ``doc/budget_op_typ.txt`` and ``doc/budget_op_slow_cold.txt``.

Each device gets a weight T, the change of the comparator-node current for one volt of threshold error, and its line is |T| sigma_V / IB. Here sigma_V is A_VT / sqrt(W L), with the device's beta and length errors added in root sum of squares after dividing them by gm/I. The coefficients are the kit's hv mismatch parameters: A_VT of 7 mV um (NMOS) and 4.5 mV um (PMOS), A_beta of 0.5 % um and 0.4 % um, and a 3 nm sigma on every device's length whatever its size (0.075 % for L = 4 um). The weights all come from the operating point:

.. list-table::
   :header-rows: 1

   * - Devices
     - Weight
   * - copies into the comparator node (XS1, XP1, XLIM, y XO2N), and XI1 and XPI behind XP1
     - the copy's current times its gm/I
   * - 2k x legs into es and ed (XO1N, XO2N of x, XYPO and XYNO of the y inversion), and the diodes and copies behind them
     - leg current times gm/I times g3 / (g3 + g4) of that loop
   * - C3 in each loop
     - I3 times gm/I times g3 / (g3 + g4)
   * - a diode (D3, XPI, XYPD, XYND, the buffer units)
     - the sum of its copies' weights, shared equally by the diode units of a buffer
   * - M2, M3, M4
     - g3 g4 / (g3 + g4) of their loop, and the difference of both loops for the shared M1
   * - M1 and M2 sinks
     - that conductance times I / gm of the device they feed
   * - master XMN0
     - the sum over its NMOS copies that reach the node (the loop sinks and XMN1, which feeds the limit)

The loop factors follow from solving each squarer in small signal: an error du on its 2k x input moves I3 by -du g3 / (g3 + g4), and a threshold error anywhere in the loop moves I3 by g3 g4 / (g3 + g4) per volt, with g3 and g4 the gm of M3 and M4 at the trip point. With gm taken from the operating point these factors hold in moderate inversion too, where the sum loop's M3 (3 uA) sits. Against a run of our own that stepped the threshold of every device in turn and read the comparator-node current, every device's line agreed within 6 %.

Sigma lines
-----------

Printed by ``tclsh tools/budget.tcl build/netlist doc/budget_op_typ.txt`` and the same with ``doc/budget_op_slow_cold.txt``, in per cent of full scale:

.. list-table::
   :header-rows: 1

   * - Cell
     - typ
     - slow_cold
   * - bias
     - 0.38
     - 0.42
   * - buffer
     - 0.75
     - 0.83
   * - squarer_pair
     - 1.11
     - 1.21
   * - subtractor
     - 1.01
     - 1.10
   * - comparator
     - 0
     - 0
   * - total (root sum of squares)
     - 1.72
     - 1.87

The largest device lines at typ are XI1 (0.74), the squarer's C3d (0.65), the y buffer's XO2N (0.65), D3d (0.43), the subtractor's XYN1 (0.39), M3d, M2d and M4d (0.33 to 0.35 each), the master XMN0 (0.32), XS1 (0.30) and XP1 (0.29). The I3d copies (XI1, D3d, C3d) are one mirror family across two cells and give 1.07 together. The comparator's input offset reaches the node through cascoded summing nodes and is left out.

One cell at a time
------------------

``make attribution`` reruns the trip bench at typ, code 3, 30 samples, once with mismatch on every cell and once for each cell alone (the kit's mm_ok instance parameter at 0 on every MOS outside that cell, in netlists and a configuration generated under ``build/attribution``), all on the schematic. On the circuit of the third revision (low-voltage diodes in the buffer, the s2 feed floors, the replica gate of the I3d cascode) it took 19.0 min of wall time with ``ATTRIBUTION_JOBS=3`` on this 8-core machine, beside other runs, and printed the middle columns. The run of the second revision is beside it:

.. list-table::
   :header-rows: 1

   * - Cell
     - Measured sigma (%)
     - Budget line (%)
     - Ratio
     - Second revision, measured / line (%)
   * - bias
     - 0.318
     - 0.378
     - 0.84
     - 0.332 / 0.377
   * - buffer
     - 0.899
     - 0.746
     - 1.21
     - 0.731 / 0.725
   * - squarer_pair
     - 1.319
     - 1.111
     - 1.19
     - 1.105 / 1.111
   * - subtractor
     - 0.756
     - 1.012
     - 0.75
     - 1.013 / 1.002
   * - comparator
     - 0.018
     - 0
     - below 0.3 %, not judged
     - 0 / 0
   * - all cells
     - 1.674
     - 1.720
     -
     - 1.451 / 1.705

The target fails the make when a cell above 0.3 % lies more than 25 % from its line, and this run failed it on the subtractor (0.75). The buffer and the squarer pair read about 20 % above their lines. The lines do not carry the devices that this revision added: the buffer's resistor chains RN and RP, the s2 feed floors XLs and XLd, and the replica XPR, XPRC and XIR. We have not run the cells with those devices held at mm_ok = 0, so which of them moved the measured sigma is not known. The subtractor's drop is twice the 13 % scatter of a 30-sample sigma and is not explained either. The whole rose from 1.451 % to 1.674 % at typ on the schematic, which is why the stretch row trip_sigma is now missed at every corner (Trip runs, below). With mismatch on the comparator alone the samples tripped within one 0.1 % step of the bench. Note that the one-cell runs draw other samples than the whole, since a device with mm_ok at 0 draws no random number.

Trip runs
---------

The whole sign-off with every cell extracted (the CI run of commit 28d3d46, README, Results), 30 samples, beside the whole sign-off of the second revision with the core extracted:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Sigma, every cell extracted (%)
     - Mean +- 3 sigma (%)
     - Sigma, second revision, core extracted (%)
   * - typ, 3
     - 1.777
     - 44.82 to 55.48
     - 1.466
   * - slow_cold, 3
     - 1.951
     - 43.63 to 55.33
     - 1.621
   * - fast_hot, 3
     - 1.522
     - 44.22 to 53.36
     - 1.225
   * - fast_hot_low, 3
     - 1.507
     - 43.84 to 52.88
     - 1.208
   * - typ, 0
     - 1.915
     - 45.33 to 56.82
     - 1.97
   * - slow_cold, 0
     - 2.095
     - 43.86 to 56.43
     -
   * - fast_hot, 0
     - 1.686
     - 43.04 to 53.16
     -
   * - fast_hot_low, 0
     - 1.656
     - 42.65 to 52.58
     -

The code-0 sigma is the width of the trip_point_code0 row divided by six. The mismatch rows do not run at slow_cold_fast_cap, whose transistors are those of slow_cold.

Sizing against the poles
------------------------

For a copy held to a fixed error in per cent of full scale, the pole of its node is f = I sigma^2 / (2 pi k (4/3) Cox (gm/I) A_VT^2), with k the gates on the node, so a large current costs speed and a lower gm/I buys it back only linearly. The copies were sized with that rule and checked with the bandwidth bench:

* Buffer NMOS side: both buffers run on it alone at the trip point. The unit is two 2u x 12u fingers (W/L 1/3), the 2k x legs five such fingers. Longer fingers cost bandwidth at Ix = 0, where the x buffer's NMOS diodes share IB/2 (failure note F30).
* Buffer PMOS side: off at the trip point, left at its first size for the Ix = 0 bandwidth.
* I3d path: XI1 is eleven fingers of D3d and carries 2.2 I3d, which lowers its line by a third. XPI takes that current, so the conductance of its node grew with its gate area, and the cascode XPIC gives XPI the VSD of XP1 and XP2.
* y inversion into ed: XYN1 follows the buffer finger, XYPD and XYPO are 3u x 6u fingers.

The bandwidth bench gives 14.1 MHz at typ, 11.6 MHz at slow_cold, 11.9 MHz at fast_hot and 10.5 MHz at fast_hot_low. Not every stage meets 16 MHz on its own at the worst corner. In an AC run of our own at fast_hot_low, the input node is at 20.6 MHz, the x buffer's output current at Ix = 0 at 4.9 MHz (8.9 MHz in the first circuit), the pi node of the I3d mirror at 13.6 MHz and the squarer's d3s node near 10 MHz. The bench reads higher than the buffer stage because the product is the difference of the two squarer outputs, weighted 1.75 and 0.75 at this point, and the slower sum loop lifts the difference. Failure note F37 gives what the buffer stage would need.

Systematic lines
----------------

.. list-table::
   :header-rows: 1

   * - Term
     - Size
     - Source
   * - square-law departure and copy offsets, before centring
     - -1.6 % at typ (48.37 %), from -2.1 % (slow_cold) to -1.2 % (fast_hot)
     - trip bench, code 3
   * - centring by XLIM (IB/2 plus 3.3 %)
     - +1.65 %, trip at 50.02 % (typ), 49.52 % (slow_cold), 50.42 % (fast_hot), 49.83 % (fast_hot_low)
     - trip bench, code 3
   * - Norton input resistance, vmid / 20 Mohm on both inputs
     - about 0.2 % at code 3, 0.8 % at code 0
     - hand estimate, vmid = 1.65 V at typ
   * - reference resistance, 1.05 V / 100 Mohm into iref
     - 0.1 %
     - hand estimate
   * - channel-length modulation, 2.7 V to 3.6 V
     - 0.45 % (typ), 0.40 % (slow_cold)
     - supply bench
