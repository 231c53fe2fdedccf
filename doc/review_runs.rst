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
