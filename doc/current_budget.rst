Quiescent current
=================

At zero input every supply current of the block is a copy of IB (10 uA) or of the loop bias IBl = k^2 IB = 15.6 uA (k = 1.25). The table gives the current that each branch from vdd should carry by design and the current it carries in an operating point at typ, 3.3 V, code 3, with both inputs at zero (the kit's ``ids`` of every device with its source or drain on vdd, summed per cell, from a deck built on the trip bench's netlists of this commit). The sum equals the supply current of that operating point, 253.7 uA, and the quiescent bench reads 253.5 uA after its supply ramp (row quiescent_current, at most 280 uA).

.. list-table::
   :header-rows: 1

   * - Cell
     - Branch
     - Estimate (uA)
     - Measured (uA)
   * - squarer_pair
     - s1 feed F1: M1 and both M4 at IBl
     - 46.9
     - 50.2
   * - squarer_pair
     - s2 feeds F2s, F2d: M2 and M3 of each loop at IBl
     - 62.5
     - 63.9
   * - squarer_pair
     - feed mirror diodes Bs, Bd: a quarter of F2
     - 15.6
     - 16.1
   * - squarer_pair
     - gate shift LI: IB/4
     - 2.5
     - 2.5
   * - subtractor
     - I3d diode XPI (2.2 I3d) and copies XP1 (I3d), XP2 (a fifth)
     - 53.1
     - 54.4
   * - subtractor
     - limit XLIM: 1.033 IB/2
     - 5.2
     - 5.2
   * - subtractor
     - y copies XYP1, XYPD, XYPO, XYQP: 2.5 and 0.5 quiescent units
     - 9.9
     - 10.1
   * - buffer (both)
     - class-AB stacks XBT: IB/2 each
     - 10.0
     - 10.0
   * - buffer (both)
     - core diodes and code legs: IB/2 split over four units
     - 10.0
     - 10.2
   * - buffer (both)
     - output legs: 2.5 quiescent units each
     - 12.5
     - 12.8
   * - bias
     - PMOS unit XMP0, cascode gate diodes, mid divider
     - 12.9
     - 13.2
   * - comparator
     - gain-stage source XGT: IB/2
     - 5.0
     - 5.0
   * - total
     -
     - 246.1
     - 253.7

F1 carries 7 % more than its estimate, because the gate-shift replica LP draws a quarter of IB from s1 as well, and the s2 feeds carry the current of the s2 resistors at the small offset of s2 from c2.

The reference-good leg came after this table. Its own current through RP is its only draw with a good iref, and the quiescent bench reads 255.1 uA with it at typ, 1.4 uA above the 253.7 uA of the same bench without it.

The table is of the second revision and has not been built again. The third revision added the buffers' low-voltage diodes with their resistor shifts, the floor currents of the s2 feeds and the replica of the I3d cascode (which alone raised the quiescent current at typ from 254.9 uA to 258.2 uA, doc/headroom.rst), and the quiescent bench reads 267.6 uA at typ with every cell drawn and extracted (CI run of commit 28d3d46), against the limit of 280 uA. Those branches are not broken out here.
