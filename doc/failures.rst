Design failures
===============

Each note gives what failed, why, and what we changed. All were found on the schematic at typ unless noted.

F1. Squarer latched with its inputs overdriven
----------------------------------------------
In the first squarer the M3 drain was the error node and drove the s2 feed through a PMOS level shift. With a negative x the 2x legs source current into that node, and DC sweeps and a power-up transient found a second stable state: the feed off, the error node near vdd and M3 conducting backwards into s2. A clamp from the error node only created other stable states. We moved the error node to the M4 drain, which sees only gates and mirror outputs, and sent M3 into an NMOS diode. The new error node drives an NMOS error amplifier and a 1:4 mirror feed, and no reverse path remains.

F2. Offset from narrow quarter copies
-------------------------------------
The quarter copies to pmon were drawn as W/4 devices. Narrow-width effects made them 1 % to 5 % off, which read as a 9 % product offset at zero input. Every copy is now a whole number of fingers of its diode (ng = 4 diodes, single-finger quarter copies).

F3. The s1 servo oscillated with the s2 servos
----------------------------------------------
The planned s1 servo (M1 drain, level shift, feed) was stable alone, but the three loops share s1 and M4, and the system oscillated from 1.4 V to 3.3 V on s1 at Ix = 12 uA, Iy = 40 uA. Since M1 and M2 are both diodes on IB sinks, VSG1 + VSG2 = VSG3 + VSG4 holds for any s1, so we replaced the servo with a wide PMOS diode feed. This costs headroom at slow_cold, which the R2 run checks.

F4. s2 loops lose phase margin as x reaches +2 IB
-------------------------------------------------
At x = +2 IB the loop's M3 current falls toward zero, so s2 becomes a high-impedance node and adds a low pole, while M4 at 4 IB raises the loop gain. The loop bench (``signoff sim signoff/vinpowertrip.toml loop --corner typ --at code=3``) gave these results, with the least margin always at Ix = +FS, Iy = FS:

1. No bleed, 2.4 pF on each error node: about -50 degrees, the loop oscillates after an input step.
2. A long bleed PMOS from s2 to vss (4u x 10u, gate at vss, about 17 uA each) and 4.7 pF MIM capacitors on the error nodes: 29.0 degrees at typ, 29.6 at fast_hot, 52 at slow_cold. This is the circuit as committed.
3. A 6u bleed and a 20u feed mirror: 38 degrees at typ and fast_hot, but the code-0 product error rose to 4.19 % (over the 4 % row) and the quiescent current to 248 uA, so it was not kept. A 6u bleed alone gave 4.005 %.

A bleed gated from vbp instead of vss cost no current at x = 0 but coupled s2 into the shared bias line and lowered the margin, and a zero resistor in series with the error-node capacitor raised the crossover and made it worse. loop_stability stays open.

F5. Hysteresis switch collapsed the bias
----------------------------------------
The first hysteresis leg switched the gate of its mirror between vbn and vss with a transmission gate and a pull-down. In a DC solution with the comparator undecided both were on and pulled vbn (the iref pin) to 0.19 V. The leg is now always on and switched in series with its drain, so vbn only ever sees gates.

F6. Comparator threshold moved by an uncascoded y leg
-----------------------------------------------------
The y buffer's second 2x leg went straight into the comparator node near 1.9 V while its NMOS diode sits near 0.7 V. Channel-length modulation added about 0.75 uA at Iy = FS and moved the trip to 39.6 %. That leg is now split into its PMOS and NMOS halves, which join the subtractor's cascoded summing nodes.

F7. Code-0 product error from the PMOS cascode bias
---------------------------------------------------
With the PMOS cascode gate diode XMPC at 2u width the product error at code 0 was 4.8 %. Narrowing it to 1.4u, which lowers vcp by about 0.1 V, brought every code under 4 %, and widening it to 4u made code 0 worse (8.9 %). The gate moves the VSD of the buffer's 2x legs and of the subtractor's PMOS copies together, and we have not yet separated the two contributions.

F8. Code straps read as zero in DC benches
------------------------------------------
The code sources were written as PWL only, whose DC value is the one at t = 0, so DC sweeps ran at code 0 whatever the row asked. They now carry a DC value as well.

F9. The comparator was slow at fast_hot
---------------------------------------
At fast_hot the trip delay was 334 ns, of which the product at pmon took 53 ns (to half its step) and the comparator the rest. The gain stage output crossed mid-supply 90 ns after the step, and the second starved stage's output fell 230 ns later. That stage had equal starving currents (IB/2) on both sides, and at 3.6 V and 125 C its PMOS is still slightly on when its input is high, so the output was a contest between two equal currents. Sizing the stage like the gain stage gave 362 ns, and a plain PMOS-strong inverter without starving gave 712 ns. The fix makes the sink twice the source (XQB at IB) and the NMOS long (1u x 8u), so the pull-down wins when the input is high and stays below IB/2 when the input sits at its low level (1.2 V hot). The delay is now 98.5 ns at typ, 80.3 ns at slow_cold and 119 ns at fast_hot (delay bench, schematic), with trip point and hysteresis unchanged.

F10. Product error at fast_hot, code 0
--------------------------------------
At fast_hot and code 0 the worst product error is 7.0 % (limit 6 %), at (-FS, -FS) and (-FS, +FS). Both points put one squarer at x = -2 IB, where the loop's I4 reaches zero, and at code 0 the x buffer's gain for negative inputs is a little high, so the loop runs out of range there. Scaling the loop bias (the M1 and M2 sinks) was tried in both directions with the sweep bench: 2.5 % up gave 4.96 % to 6.09 % at typ and 8.56 % at fast_hot code 0, and 2 % down gave 4.38 % to 4.59 % at typ (over the 4 % row) and 5.83 % at fast_hot code 0. Neither was kept. The cause sits in the buffer's 2x legs (their VSD against the diode's at high leg current), which is where the next attempt must go.

F30. Longer buffer NMOS fingers cost the x bandwidth
----------------------------------------------------
At the trip point both buffers run on their NMOS side alone, so the y buffer's 25 uA leg into the comparator node sets the buffer line. With the NMOS unit at two 2u x 10u fingers, an operating-point Monte Carlo of our own at the trip point (ngspice with the trip bench's 30 seeds and the comparator node held at vdd/2, which tracked the trip bench to a correlation of 0.9999 on one check) gave 2.02 % at slow_cold. Fingers of 2u x 14u gave 1.91 %, but an AC run of the bandwidth bench's circuit at fast_hot_low fell from 12.2 MHz to 8.9 MHz. At Ix = 0 the x buffer runs its NMOS diodes on IB/2 shared by four units, so the pole of gn moves with the gate area and not with the trip current. We kept 2u x 12u fingers (10.5 MHz in the bandwidth bench at fast_hot_low).

F31. A low-gm/I y mirror moved the trip mean
--------------------------------------------
XYPD and XYPO, the PMOS mirror that turns the y buffer's NMOS current into -2k x_y at ed, were tried at 2u x 10u fingers (W/L 0.2). The same seeded run barely moved (2.02 % to 2.00 % at slow_cold), but the mean of the comparator-node error moved by 2 points (from -2.5 % to -4.5 % of IB), because XYPO's VSD sat far below XYPD's VSG of about 1.5 V, and the AC bandwidth at fast_hot_low fell from 12.2 MHz to 11.2 MHz. We kept 3u x 6u fingers.

F32. Longer PMOS fingers in the I3d mirror bought nothing
---------------------------------------------------------
XPI, XP1 and XP2 at 7u x 8u fingers instead of 7u x 6u lower gm/I by about 13 %. The seeded run at slow_cold went from 1.965 % to 1.968 %, and the AC bandwidth at fast_hot_low from 10.7 MHz to 9.8 MHz, since pi is a pole of the I3d path, the larger of the two squarer outputs in the bandwidth bench. Dropped.

F33. A higher vmid traded one follower's margin for the other's
--------------------------------------------------------------
With the NMOS unit at W/L 1/3 the buffer's VGS11 at code 0 is 1.21 V at slow_cold with zero input, and the PMOS follower XFP leaves saturation as the input reaches full scale (VSD - Vdsat of -110 mV at code 0). XMM1 at 2u x 20u raised vmid, and with it the input node, by 75 mV. XFP improved to -64 mV, but the NMOS follower XFN fell from 109 mV to 34 mV at (-FS, -FS). Neither follower is a current source, and the current through a follower is the input current whatever its region, so we kept vmid at vdd/2.

F34. pmon's I3d copy fell short at the plane corners
----------------------------------------------------
With XI1 at 2.2 I3d the PMOS diode XPI carries up to 120 uA at (-FS, +FS), code 0, where its VSG reaches 1.5 V at slow_cold while XP2 into pmon sits at 0.7 V. The sweep bench at typ gave 4.25 % at code 0 (row limit 4 %), with the error largest at that corner. Widening the pmon cascode XCNq (2u to 8u, for XYQN's saturation margin) had moved it up from 3.64 %. The cascoded diode XPIC gives XPI about the VSD of XP1 and XP2, and the sweep bench now gives 2.79 % at code 0 and at most 3.32 % at any corner and code.

F35. Class-AB bias stack at IB/4
--------------------------------
To save 5 uA, the buffers' stack ran at about IB/4 (XBT 10u x 10u, XBB 5u x 20u, half-width replicas XBN and XBP). The two halves of the stack are then not finger copies of their masters and differed by 43 nA at slow_cold. The vmid divider (0.3 uA) took the difference, vmid moved, and XBB kept only 107 mV of VDS - Vdsat. Dropped; the cascode gate diodes of the bias cell gave the current instead (IB/8 each).

F36. The I3d copy at 2.6 times its size
---------------------------------------
XI1 at thirteen fingers of D3d (2.6 I3d) lowers its line by 8 % against eleven fingers, but draws 6.2 uA more with zero input and puts the cells other than the squarer pair at about 127 uA, over the 125 uA that the quiescent budget leaves them. We kept eleven fingers (2.2 I3d). The seeded sigma at slow_cold moved between 1.79 % and 1.97 % over these changes of one device, which is the scatter of a 30-sample sigma, so changes smaller than that were judged on the budget's linear lines.

F37. The buffer stage misses 16 MHz at zero input
-------------------------------------------------
Each pole of the signal path should stay above 16 MHz at the worst corner. In an AC run of our own at fast_hot_low with Ix = 0 and Iy = FS (the bandwidth bench's point), the x buffer's output current into es falls 3 dB at 4.9 MHz, against 8.9 MHz in the first circuit, and the y buffer's at 3.9 MHz with Iy = 0. The slow node is gn: its diode units share IB/2 and give 27 uS against 1.28 pF of gates. The input node alone is at 20.6 MHz. The bandwidth bench still reads 10.5 MHz there, because the product is the difference of the two squarer outputs and the slower one lifts it. Reaching 16 MHz at gn would take about five times the class-AB quiescent current, over 40 uA more per buffer, or the first circuit's fingers back with the buffer line at 2.7 %. Neither fits the current or the trip sigma, so the stage stays as it is and the bandwidth row rests on the bench.
