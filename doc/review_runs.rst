Review runs
===========

These runs cover the review findings that belong to the first circuit. All are on the schematic with estimated wire loads, at code 3 unless noted, and each gives the command that made it. The figures of the full run are from ``signoff run signoff/vinpowertrip.toml`` (CI's command).

R1, square law at the trip point
--------------------------------
``signoff sim signoff/vinpowertrip.toml sweep --corner typ --at code=N`` for N = 0 to 3. The sweep grid is nine by nine points over plus and minus full scale, so it contains (FS/2, FS) and (FS, FS). The worst product error is 3.87 % (code 0), 3.14 % (code 1), 3.14 % (code 2) and 3.16 % (code 3), against the 4 % limit. The trip bench at typ puts the crossing at 48.4 %, so the product reads about 1.6 % high near the trip point.

R2, squarer operating point at slow_cold
----------------------------------------
``signoff sim signoff/vinpowertrip.toml squarer_op --corner slow_cold --at code=3`` prints s1 and VDS - Vdsat of the squarer's sinks, feeds and loop devices at (+FS, +FS), (+FS, -FS), (-FS, +FS) and (-FS, -FS). Every device but one is saturated. The M2 sink of the loop at x = +2 IB is 0.13 V into triode (XN2s at (+FS, +FS) and XN2d at (+FS, -FS)), because the s1 diode feed (F3 in the failure notes) takes about 0.95 V at 2.7 V and -40 C. The worst loop-device margin is 0.43 V (M4 of the same loop). The function rows still pass at slow_cold (worst 4.55 % at code 0), but the 150 mV rule for current sources is not met there.

R3, loops at fast_hot
---------------------
``signoff sim signoff/vinpowertrip.toml loop --corner fast_hot --at code=3``. The least phase margin is 29.6 degrees (sum loop at Ix = +FS, Iy = FS), the comparator loop has 113 degrees, and every M3 keeps more than 1.3 V of VSD - Vdsat at x = +2 IB and -2 IB (its drain is a diode, so it cannot reach triode). At typ the least margin is 29.0 degrees at the same point. At slow_cold the s2 loops keep 52 degrees, and the comparator loop is open at the test point (peak loop gain 0.69, its gain stage at the rail), so it cannot ring there and is left out of the least margin. loop_stability stays open.

R4, bandwidth at the extremes
-----------------------------
``signoff sim signoff/vinpowertrip.toml bandwidth --corner C --at code=3``: 18.6 MHz at slow_cold, 17.6 MHz at typ and 14.2 MHz at fast_hot, against 5 MHz. This is the schematic with 2 fF and 20 fF wire estimates. It is not yet the extracted figure the specification asks for.

R5, DC trip against transient ramps
-----------------------------------
The DC sweep (``trip`` bench, typ) gives 48.37 %. ``signoff sim signoff/vinpowertrip.toml trip_ramp --corner typ --at code=3 --at ramp_us=T`` ramps Ix from 30 % to 70 % of full scale in T. With T = 100 us the flag rises at 48.97 %, and with T = 400 us at 48.63 %, so the transient crossing approaches the DC one as the slope falls. The 400 us run took 31 s against under 10 s for both DC sweeps.

Second revision findings
------------------------

These runs measure the first circuit against findings C3, C4, C6 and C7 of the second design review. Each was made by ``signoff sim signoff/vinpowertrip.toml BENCH --corner CORNER --at code=N --samples 0`` on the schematic.  The same findings on the second revision are in the design review table and in the README.

C3, overload. The overload bench counts wrong flag points over the two quadrants of positive product out to 2 FS and the two quadrants of negative product within full scale. typ and slow_cold have none at codes 0 and 3. At fast_hot, with Iy = -FS, the flag falls again from Ix = -1.40 FS at code 3 (19 wrong points) and from -1.45 FS at code 0 (17), and with Ix = -FS from Iy = -1.75 FS and -1.80 FS. fast_hot_low has 20 wrong points at either code, from Ix = -1.40 FS and Iy = -1.70 FS. No negative product trips at any corner. At the crossing ss, 2.7 V, 125 C (``signoff sim signoff/crossings.toml overload --corner slow_hot --at code=3 --samples 0``) the flag falls from Ix = -1.65 FS, which gives 8 wrong points.

C4, current sources at slow_cold. The margin bench gives -264.2 mV at code 3 and -268.1 mV at code 0, both set by the y buffer's o2p cascode (xby.xo2cp) at (-FS, +FS). That cascode drains into the source of the subtractor's cascode XCP, and both gates sit on vcp, so it is 148 mV to 268 mV into triode at every point of the plane, zero input included. The M2 sinks are 125 mV to 128 mV into triode at (+FS, +FS) and (+FS, -FS), as the squarer_op bench found. Further sources under 150 mV are the bias sink XMN2 (125 mV), the subtractor cascode XCP (84 mV at (+FS, -FS)), the class-AB followers xbx.xfn and xby.xfn at code 0 (109 mV at (-FS, -FS)), and the comparator's gain-stage sources XGT and XGB while the flag is high (-10 mV and -29 mV).

C6, operating point. The powerup bench compares the state 20 us after a 10 us supply ramp with a fresh DC operating point, with the inputs at zero and at the four plane corners. At every lock corner all five cases settle on the DC state (largest difference 0.06 mV, at slow_cold) with the flag as the product asks. The fallbacks of the trip bench came from the sweep's iteration limit at the comparator's fold, not from a second state (Design failures, F11).

C7, live code change. The code_change bench starts at code 3 with Ix = 8 uA and Iy = 20 uA and lets code1 fall at 1 us with a 10 ns edge (code0 stays high). The product goes from 10.7 % to 41.6 % of full scale and overshoots to about 106 % on the way, which holds the flag high for a while.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak product (% of FS)
     - Settled product (% of FS)
     - Flag pulse (ns)
   * - typ
     - 106.5
     - 41.6
     - 178
   * - slow_cold
     - 105.2
     - 41.9
     - 122
   * - fast_hot
     - 107.4
     - 41.4
     - 281
   * - fast_hot_low
     - 106.7
     - 41.7
     - 172

