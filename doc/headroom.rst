Headroom
========

The block must work down to 2.7 V at -40 C in the slow process (corner slow_cold), where the threshold of both hv device types is about 0.87 V. Every current source keeps a VDS - Vdsat of at least 150 mV over the input plane at codes 0 and 3 (row current_source_margin). The margin bench finds the current sources by its own rule (README, Benches of our own) and reads every one of them at the nine plane points and the trip point:

.. code-block:: sh

   signoff sim signoff/vinpowertrip.toml margin --corner slow_cold --at code=3 --samples 0 -j 1 --out DIR

and the same with ``--at code=0``. In the run folder ``DIR/spec/margin/*/``, ``margins.txt`` gives the margin of each device at each point and ``margin.log`` its VDS and Vdsat. The drawn cells are read extracted, so a device is named below by its schematic name and found in those files by its nets. Diodes, and devices whose gate is on a net without a diode, are not current sources by the bench's rule. Where their operating point matters we print it from the same deck (``margin.sp`` of the run folder, with the kit's ``vds``, ``vdss`` and ``ids`` of those devices echoed after each operating point and run through ngspice in that folder).

Subtractor
----------

The subtractor has four kinds of stack. The I3d diode branch is XPI, a PMOS diode through its cascode XPIC, over the NMOS cascode XIC and XI1, eleven fingers of the squarer's D3d family that sink 2.2 I3d. The copies XP1 (five fingers of XPI, I3d) and XP2 (one finger, I3d/5) feed the comparator node and pmon through their cascodes XCP and XCPq. XS1 and XS2, copies of I3s, sink from the same nodes through XCN and XCNq. The limit XLIM (IB/2 plus 3.3 %) also feeds the comparator node, and the y buffer's half unit XYQP also feeds pmon. The y copies into ed (XYP1, XYND, XYNO on one side and XYN1, XYPD, XYPO on the other) complete the cell.

At slow_cold XPI carries from about 2.4 uA at (+FS, -FS) to about 110 uA at (-FS, +FS). No fixed cascode gate keeps both ends in saturation. At the low end XPI's VSG is only 0.86 V and XPIC has whatever XPI's VSD leaves of it, while at the high end XPI needs 1.5 V of VSG and has a Vdsat of 0.46 V. With the shared gate vcp (vdd - vcp from 1.90 V to 1.98 V at the four corners we checked) XPIC read -37.3 mV at (+FS, -FS).

XPIC's gate vcpi therefore follows the branch current. A replica of two diodes, XPRC (XPIC's size, 77u x 1u) over XPR (two XPI fingers in a well of their own), is fed by XIR, one more finger of the D3d family, so it carries I3d/5. Then

.. code-block:: text

   vcpi     = vdd - VSG(XPRC) - VSG(XPR)
   VSD(XPI) = VSG(XPRC) + VSG(XPR) - VSG(XPIC)

XPR runs at half XPI's current density, so its VSG grows with about 0.7 of XPI's overdrive as the current rises. XPRC runs at a tenth of XPIC's density and has no body effect, while XPIC's bulk is at vdd, so XPIC keeps about 0.35 V of VSD at the low end. XCP and XCPq sit on vcpi as well, at XPIC's current density (35u for the five fingers of XP1 and 7u for the one of XP2, against 77u for the eleven of XPI). XP1 and XP2 then keep XPI's VSD at every corner, whether XPI is saturated or not (at fast_hot it is about 20 mV short at (-FS, +FS), which costs the copies nothing). XLIM and XYQP carry currents that the replica does not follow, so each has a cascode of its own on vcp (XLC and XYQC). The design failures F48 and F49 give the two versions before this one.

The replica is driven from d3d and nothing on vcpi acts back on it, so it adds no feedback loop to the loop bench. Its own mismatch moves vcpi, which moves XPIC, XCP and XCPq together, so it has no line in the error budget. It draws I3d/5, which raises the quiescent current at typ from 254.9 uA to 258.2 uA. The y copy XYPO had 129.1 mV at code 0 behind a 25u cascode, and its cascode XYPC at 50u gives it 185.8 mV.

Each current source of the cell at slow_cold, least over both codes (``margin`` bench as above, core extracted):

.. list-table::
   :header-rows: 1

   * - Stack
     - Device
     - Point (Ix, Iy), code
     - VDS (V)
     - Vdsat (V)
     - Margin (mV)
   * - I3d diode branch
     - XPIC
     - (+FS, -FS), 3
     - 0.345
     - 0.087
     - 258.6
   * -
     - XIC
     - (-FS, +FS), 3
     - 0.559
     - 0.195
     - 363.3
   * -
     - XI1
     - (-FS, +FS), 3
     - 0.642
     - 0.311
     - 331.5
   * - replica
     - XIR
     - (-FS, +FS), 3
     - 0.600
     - 0.311
     - 289.6
   * - comparator node
     - XCP
     - (-FS, +FS), 3
     - 0.407
     - 0.221
     - 185.5
   * -
     - XLIM
     - (+FS, -FS), 0
     - 0.691
     - 0.260
     - 431.4
   * -
     - XLC
     - (+FS, -FS), 0
     - 0.457
     - 0.151
     - 305.9
   * -
     - XCN
     - (+FS, +FS), 3
     - 0.558
     - 0.129
     - 428.8
   * -
     - XS1
     - (-FS, -FS), 0
     - 0.691
     - 0.312
     - 379.7
   * - pmon
     - XCPq
     - (-FS, +FS), 3
     - 0.603
     - 0.219
     - 384.5
   * -
     - XYQP
     - (+FS, -FS), 0
     - 0.667
     - 0.246
     - 420.6
   * -
     - XYQC
     - (-FS, +FS), 3
     - 0.398
     - 0.079
     - 319.4
   * -
     - XCNq
     - (+FS, 0), 3
     - 0.558
     - 0.101
     - 456.7
   * -
     - XS2
     - (-FS, -FS), 0
     - 0.699
     - 0.312
     - 387.1
   * -
     - XYQN
     - (-FS, +FS), 0
     - 0.715
     - 0.475
     - 239.8
   * - y copies into ed
     - XYP1
     - (+FS, -FS), 0
     - 0.625
     - 0.246
     - 379.1
   * -
     - XYP1C
     - (+FS, -FS), 0
     - 0.921
     - 0.200
     - 721.3
   * -
     - XYNO
     - (+FS, -FS), 0
     - 0.739
     - 0.360
     - 379.4
   * -
     - XYPO
     - (-FS, +FS), 0
     - 0.689
     - 0.503
     - 185.8
   * -
     - XYPC
     - (-FS, -FS), 3
     - 1.014
     - 0.079
     - 935.0
   * -
     - XYN1
     - (FS/2, +FS), 0
     - 0.709
     - 0.475
     - 233.4
   * -
     - XYN1C
     - (0, +FS), 0
     - 0.413
     - 0.150
     - 262.9

The diode XPI and the replica's diodes at the two ends of the branch current, slow_cold, code 3 (the same run's deck with their operating points printed; XPI's current is its eleven fingers', the replica's is XIR's):

.. list-table::
   :header-rows: 1

   * - Device
     - Point (Ix, Iy)
     - Current (uA)
     - VSG (V)
     - VSD (V)
     - Vdsat (V)
     - VSD - Vdsat (mV)
   * - XPI
     - (+FS, -FS)
     - 2.37
     - 0.859
     - 0.514
     - 0.110
     - 403.5
   * - XPI
     - (-FS, +FS)
     - 111
     - 1.499
     - 0.744
     - 0.456
     - 288.1
   * - XPRC
     - (+FS, -FS)
     - 0.22
     - 0.667
     - 0.667
     - 0.079
     - 587.9
   * - XPRC
     - (-FS, +FS)
     - 10.1
     - 0.816
     - 0.816
     - 0.102
     - 713.2
   * - XPR
     - (+FS, -FS)
     - 0.22
     - 0.820
     - 0.820
     - 0.097
     - 722.3
   * - XPR
     - (-FS, +FS)
     - 10.1
     - 1.284
     - 1.284
     - 0.330
     - 954.2

So vcpi moves from 1.21 V to 0.60 V over the plane and XPI keeps at least Vdsat + 0.29 V. In operating points of our own on the schematic (typ and fast_hot, code 0, at six plane points) XP1 and XP2 sat within 2 mV of XPI's VSD. The shortest stack left is XCP's at (-FS, +FS). There XPI's VSD, and with it XP1's, is largest, which puts sp lowest, while the decided comparator holds the comparator node at about 1.55 V.
