Headroom at 2.7 V, -40 C, ss
============================

Each stack of a cell at slow_cold (ss, 2.7 V, -40 C): what it needs between the rails, and what the operating points give. A current source needs VDS - Vdsat >= 150 mV (row current_source_margin). The margins come from the margin bench, which takes every plane point (each input at -FS, 0 and +FS) and the trip point:

    signoff sim signoff/vinpowertrip.toml margin --corner slow_cold --at code=0 --samples 0 -j 1 --out /tmp/buffer/m0
    signoff sim signoff/vinpowertrip.toml margin --corner slow_cold --at code=3 --samples 0 -j 1 --out /tmp/buffer/m3

(margins.txt and margin.log in the run folder give every device at every point). The voltages below are the y buffer's operating points at Iy = -FS, 0 and +FS with Ix = 0. The x buffer reads the same at the same input.

Buffer
------

Each buffer has three stacks. The core units (XD11 NMOS, XD10 PMOS, and the code legs that join them) are low-voltage diodes. The drain of a unit (dn, dp) is no longer its gate. A follower of the same type, XNC or XPC, has its source on the units' drains and its drain on their gate line (gn, gp). The follower's gate is the gate line shifted by Ib R (Ib = IB/10 from XNB or XPB, R = 16 x 50u of rppd, about 0.4 V), so dn = gn - (VGS of XNC - Ib RN) and dp = gp + (VSG of XPC - Ib RP). The follower's VGS falls with temperature by about 2 mV/K and Ib R does not. The shift is therefore about 0.45 V at -40 C, where it is needed, and near zero at 125 C, where the units' VGS - Vdsat at low current is only about 0.3 V. The units then stay saturated at every corner of the hot crossings too (sf, fs and ff at 125 C and 2.7 V, checked on operating points at the three Iy points).

.. list-table:: Buffer stacks at slow_cold
   :header-rows: 1

   * - Stack
     - Between the rails
     - Needs
     - Gives (code 0 / code 3)
   * - class-AB input stack, +FS (FP carries the input)
     - VSD of XD10 at its low current, VDS of XFN and XFP, VDS of XD11 at full current
     - XD11 and XFP each Vdsat + 0.15 V: 0.65 V and 0.30 V (code 0), 0.61 V and 0.38 V (code 3)
     - XD11 0.88 V against Vdsat 0.50 V, XFP 0.57 V against 0.15 V (code 0); XD11 0.83 V against 0.46 V, XFP 0.78 V against 0.23 V (code 3)
   * - class-AB input stack, -FS (FN carries the input)
     - VSD of XD10 at full current, VDS of XFN and XFP, VDS of XD11 at its low current
     - XD10 and XFN each Vdsat + 0.15 V: 0.41 V and 0.30 V (code 0), 0.38 V and 0.37 V (code 3)
     - XD10 0.57 V against 0.26 V, XFN 0.81 V against 0.15 V (code 0); XD10 0.54 V against 0.23 V, XFN 0.97 V against 0.22 V (code 3)
   * - low-voltage diode at the units' lowest current (code 3, the follower of the other side carries 0.06 uA)
     - unit VDS = VGS - shift; follower VDS = shift
     - unit Vdsat + 0.15 V (0.28 V); follower Vdsat + 0.15 V (0.24 V)
     - XD11 0.39 V against 0.13 V, XNC 0.37 V against 0.09 V; XD10 0.31 V against 0.09 V at +FS, XPC 0.47 V against 0.09 V
   * - class-AB bias stack (unchanged)
     - XBT (IB/2 source), XBN diode, XBP diode, XBB (IB/2 sink), vmid at 1.378 V
     - XBT 0.41 V, XBB 0.49 V
     - XBT 0.54 V against Vdsat 0.26 V (282 mV), XBB 0.52 V against 0.34 V (179 mV)
   * - leg outputs (O1P over O1CP into es, O2P over O2CP into ed or ncmp, O1N and O2N from es, ed or ysn)
     - PMOS leg and its vcp cascode over the error node or ncmp; NMOS leg under it
     - each Vdsat + 0.15 V
     - least XO2N 208.3 mV (code 0) and 249.6 mV (code 3), XO2CP 244.8 mV (code 3, y buffer at (-FS, +FS)), XO1N 241.9 mV

The least margin of every buffer device at slow_cold is 178.7 mV (XBB, the bias stack, which did not change). Before the change the followers read -22.0 mV (XFP, code 0), 83.7 mV (XFP, code 3) and 109.0 mV (XFN, code 0), and the y buffer's XO2CP 130.1 mV (code 3). XO2CP gains because O2P now always carries 2.5 Ib over the units, so the cascode's VSG and with it o2q rise. The bias stack's XBB, at 179 mV, leaves 29 mV for any move of vmid downwards.

The shift cannot be a plain VGS, as the plan's source follower was. A unit at 10 nA (code 3, the off side of the class-AB pair) has VGS - Vdsat of 0.53 V at slow_cold and 0.17 V at fast_hot, so a shift must stay under about 0.38 V cold and near zero hot, while a PMOS follower's VSG is 0.8 V to 0.9 V cold. A diode-connected NMOS in place of the resistor gives a shift that is the difference of two VGS. That meets slow_cold, but it does not fall with temperature, and on operating points the units went 65 mV to 195 mV into triode at low current at 125 C (ff, sf and fs at 2.7 V).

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
