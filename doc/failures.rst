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

F11. Trip sweeps fell back to ngspice's transient operating point
-----------------------------------------------------------------
About one trip run in three at slow_cold reached some of its sweep points only through ngspice's transient fallback, after dynamic gmin, true gmin and source stepping had all failed. ``signoff sim signoff/vinpowertrip.toml trip --corner slow_cold --at code=3 --samples 30`` showed it in 11 of the 31 runs (17 fallbacks), never at the deck's first operating point. Eleven were in the fine forward sweep, five in the fine reverse sweep and one in the coarse sweep out to 2 FS, all beside a crossing of the flag.

In sample 6 fresh operating points at Ix = 20.40 uA and 20.42 uA (Iy = FS) both need the fallback, while 20.38 uA and 20.44 uA converge at once. Those two points lie at the rising crossing, where the comparator's gain stage leaves its rail and the loop through the hysteresis leg has a gain near one. The DC solution sits at the fold of the hysteresis curve there, and Newton runs out of iterations. It is not a second state. A transient that holds Ix at 20.40 uA for 59 us from the low state stays low, as the fallback found, and at 20.42 uA it flips after 7 us, where the sweep puts the crossing. No strap or floating node is involved.

Most of the fallbacks came from the iteration limit of the bench, so the trip deck now sets itl2=200 (Newton iterations at each DC sweep point, default 50). The same 30-sample run then has no fallback in any run. Seven trip points move by 0.01 % (a fifth of a fine step), no hysteresis moves, and the run takes 7 min 20 s of CPU instead of 9 min 42 s. In the slow_cold runs of ``make corners CORNERS=slow_cold`` one of the 31 code-0 runs (sample 23) still fell back once in the fine forward sweep. With itl2=500 it still does, and its crossings (50.75 % and 45.85 %) do not move, so we kept 200. The supply bench sweeps through the same crossing and showed no fallback at slow_cold, so it keeps the default.


F12. A cascode fed into a cascode
---------------------------------
The margin bench found the y buffer's second PMOS output cascode XO2CP 148 mV to 268 mV into triode at every plane point at slow_cold. Its drain went to sp, the source of the subtractor's own PMOS cascode XCP, and both gates sit on vcp, so its VSD was the difference of two nearly equal VSG. The leg is already cascoded, so its drain now goes straight to the comparator node ncmp, and sp carries only XP1 and the limit. The NMOS half (o2n) has no cascode in the buffer and still joins sn, as F6 requires. After the change the same device is 51 mV and 75 mV into triode only at (0, FS) and (-FS, FS), where the comparator has decided and its input node has moved.

F13. The loop bench read the s2 loops high
------------------------------------------
The bench broke each s2 loop at the gate of F2 and moved that gate onto the test node, so node f2 lost the gate load of the largest device on it. On the first revision's circuit it read 32.1 degrees for the sum loop at (+FS, +FS) at typ, where a break that keeps the load reads 21.1 degrees. Each moved gate now leaves a shadow copy on its old net, with drain and source driven by unity VCVS from the real ones. A break at the error amplifier's gate instead gives the same margins within 1.6 degrees, which is how we checked the shadow.

F14. Wide F2 at 1 um length cost 7 degrees
------------------------------------------
Doubling the s2 feed mirror for headroom (B 20u x 1u, F2 80u x 1u) lowered the least margin at typ from 51.3 to 44.6 degrees, because the f2 pole fell with the doubled gate area. The same W/L at L = 0.5 um (B 20u x 0.5u, F2 80u x 0.5u) has half that area, and the sum loop's least margin at typ came back to 60.8 degrees.

F15. Resistors from s2 straight to s1
-------------------------------------
A 40 kohm rppd from each s2 to s1 replaced the bleeds at no current at zero input, and the sum loop's least margin was 52.8 degrees at slow_cold and 60.7 at fast_hot. Under overload both resistors drive current into s1, which F1 can only source. At fast_hot, Iy = -FS, F1 fell to 4.6 uA at Ix = -2 FS, D shrank from 0.53 V to 0.42 V, F2 ran out of room and the flag fell at Ix = -1.83 FS (-1.80 FS at fast_hot_low). We dropped it.

F16. One resistor between the two s2 nodes
------------------------------------------
A single 40 kohm between s2s and s2d draws no current at zero input or along Iy = 0 and leaves s1 alone. The weak loop's s2 then sits in the other loop's feedback path, which cost margin at (+FS, -FS), and at Iy = -2 FS and Ix = -0.3 FS the two nodes are 0.71 V apart and the resistor pushes 17.8 uA into s2d, more than I2 + I3 of that loop (17.2 uA), so the difference loop lost control and the flag stayed low at a 60 % product at fast_hot and fast_hot_low. With this resistor one op sequence at slow_cold also reached, through ngspice's transient fallback, a state with F2s off and s2s fed from s2d. The fix is a 40 kohm from each s2 to a common node c2, held at AC by a 50 um MIM capacitor to vdd. The DC current between the loops halves, and each s2 sees its own 40 kohm at AC. A 35 um capacitor there gave only 48.5 degrees at fast_hot.

F17. s1 feed drop against the corners
-------------------------------------
A wide PMOS diode for s1 tracks VT. The first circuit's 80 um diode dropped 0.88 V to 0.99 V at slow_cold (M2 sink 92 mV into triode), and a 400 um diode still 0.78 V to 0.85 V. Shifting F1's gate by IB/4 through rppd below a replica at F1's own density gave 0.64 V to 0.71 V at slow_cold but only about 0.5 V at fast_hot. There the sum loop needs s2 0.5 V above s1 at (-2 FS, -FS), F2 ran out of room and, with the resistor of F16, the flag fell at Ix = -1.91 FS (Iy = -FS). Two changes made room. The replica LP runs at an eighth of F1's density, which adds n Vt ln 8 and so grows hot, and the loop devices are 1.1 times wider (13.75 um), which trims the s2 swing. D is now 0.68 V to 0.74 V at slow_cold and 0.61 V to 0.70 V at fast_hot_low.

F18. Error-node clamp
---------------------
At overload the error node rose above s1 and M4 conducted backwards into s1. A PMOS from the error node to vss with its gate on g1 stopped that, but the squarer pair with the bias cell alone then reached its operating point only through ngspice's transient fallback. Once D had room (F17) the overload passed without the clamp, so we left it out.

F19. Product error without the bleeds
-------------------------------------
Removing the bleeds raised the worst product error at typ, code 0, from 4.17 % to between 4.7 % and 5.2 %, and 1.5 times wider loop devices took code 3 to 4.78 %. The error node sits at VGS of the error amplifier A, whose current now varies eightfold over the plane, and the output conductance of the 2k x legs and of C3 turns that swing into error current. A at W/L 12 (12u x 1u instead of 4u x 2u) brought typ to 2.8 % at codes 0 and 3. The extra loop gain then needed larger error capacitors. With 80 um ones and the resistor of F16 the least margin was 49.8 degrees at fast_hot, and 95 um ones gave 60.8 degrees.

F20. Centring the loop bias
---------------------------
Sinks of 16 um instead of 15.625 um (2.4 % more loop bias) moved the worst error to 4.37 % at typ (-FS, -FS) and 5.90 % at slow_cold (-FS, +FS), because the remaining errors already lean opposite ways at typ and slow_cold. The sinks stay at 15.625 um.

The figures in F13 to F20 come from the loop bench (``tools/loop.tcl`` run on the committed and on trial netlists) and from DC sweep, operating-point and supply-ramp decks of our own outside the repository, at code 3 unless stated. The final circuit's figures come from ``signoff sim signoff/vinpowertrip.toml BENCH --corner CORNER --at code=N --samples 0``.

F21. Ideal leg sources in the core bench
----------------------------------------
The core bench first fed the error nodes from ideal current sources. At (-FS, -FS) and fast_hot they pushed es to 4.0 V, above the 3.6 V supply, so M4 conducted backwards into s1 and the bench read 350 %, while the whole block at the same point was within 2.2 %. A buffer leg cannot do that, because it runs out of compliance at the rail. Each leg of the bench is now a MOS mirror fed from a Norton source, and the core reads 3.6 % to 4.5 % at the four lock corners (``signoff sim signoff/vinpowertrip_core.toml core --corner C``).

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

F22. Sweep points rescued into a wrong state
--------------------------------------------
With the new squarer pair and the buffer legs merged, the sweep at slow_cold, code 2 read 252 %: one grid point, (-0.75 FS, -0.5 FS), needed ngspice's transient operating point after every stepping had failed, and came back with the product at 9.66 uA where its neighbours read 1.24 uA. A 10 us supply ramp at the same inputs settles at 1.26 uA, so the circuit has one state there and the rescued point was numerical. The sweep deck now allows 200 Newton iterations per point, as the trip deck does, and the same run needs no rescue (1.98 %).

F23. Buffer NMOS fingers of 12 um starved the legs when hot
-----------------------------------------------------------
The buffer's NMOS unit at 2u x 12u was sized for the trip sigma on the first squarer pair. With the squarer pair of the second revision, whose error nodes sit lower, it read 7.45 % at fast_hot, code 0, and the trip fell to 46.5 % to 47.1 % at both hot corners. Back at 2u x 2u the same sweep read 3.40 %. At 2u x 6u and 2u x 8u it read 3.54 %, with the trip at 50.3 % and 49.6 %. We kept 8u. All four corners then read 1.59 % to 3.64 % on every code and the trip 49.1 % to 51.6 % (sweep and trip benches, ``--samples 0``).

F24. PMOS cascode gate too low for the comparator node
------------------------------------------------------
With the cascode gate diode XMPC at 1.4u x 35u, vcp sat at 0.55 V at slow_cold, so the PMOS cascodes that drain into the comparator node (XO2CP of the y buffer, XCP) kept only 30 mV to 210 mV of VSD when the comparator had decided and its input node had moved to 1.55 V, and the cascode XPIC of the I3d diode was in triode at its low-current corner. The margin bench read -161.7 mV at slow_cold, code 3 (``signoff sim signoff/vinpowertrip.toml margin --corner slow_cold --at code=3``). A shorter diode raises vcp. At 12u the I3d mirror lost its own headroom (-78.5 mV, code 0 product error 15.4 % at typ), at 18u XYPO fell to 47 mV and code 0 read 4.6 % at fast_hot, and at 28u the margin was -87.5 mV. At 24u the margin is -37.6 mV with code 0 at 1.6 % (typ) and 3.4 % (fast_hot). What remains is the class-AB followers XFP, which no cascode gate reaches, one point of XO2CP and one of XPIC, so current_source_margin stays open with these three attempts (F12, the bias cell's cascode gate diodes at IB/8, which lifted XMN2 from 125 mV to 204 mV, and this one).

F25. A bent resistor straightened for layout
--------------------------------------------
The gate shift of the s1 feed was drawn in the schematic as one rppd of 48 um with eight bends (b = 8). For the layout we first set b = 0, taking b for a bend count that only shapes the drawing. The kit's model reads b as the number of extra 48 um segments, so RL fell from 222 kohm to 24.5 kohm (an operating point of the two resistors alone, typ). The feed's drop D then shrank, the sum loop ran out of room at (-FS, -FS) and the core bench read 217 %. RL is now nine straight 48 um pieces in series, 220 kohm in all, and the core bench reads 2.7 % to 4.6 % on the schematic.

F26. A stale cell under the layout script
-----------------------------------------
The layout scripts load their cell by name, and Magic read the cell left in the build folder by the run before, so an old resistor instance stayed in and took the name of a new one. The make rule now empties the cell's folder before each run.

F27. A fresh operating point at a sweep segment
-----------------------------------------------
The trip bench swept Ix in five segments, and every ngspice ``dc`` starts from a fresh operating point. At slow_cold one or two samples in 30 could not find it at the start of the fine segment (30 % of full scale), fell back to the transient operating point and came back with the flag high, which the measurement rightly read as a fold-back. More Newton iterations for the first point (itl1=500) cleared one of the two. Each direction is now one sweep of a step counter that a bench source maps to Ix, coarse away from the crossings and fine near them, so a sweep starts fresh only at zero input or at full scale. Even there, one sample in 30 at slow_cold came back from the fallback with the flag high at zero input, to fall at the next step, so each sweep now holds its first input for five settling steps, which the measurement skips. A flag that is still wrong after them fails the measurement as before. The supply bench starts from zero input the same way.

F28. Singular matrices at the resistors' inner nodes
----------------------------------------------------
Even with the step-counter sweeps, one trip run in 30 at slow_cold lost a point at the falling crossing, where every stepping and then the transient operating point failed and ngspice aborted the run. The log showed singular matrices at the inner nodes of the rppd resistors and between the pieces of RL, which have no DC path but through the resistor models. A 1 Tohm shunt from every node to ground (ngspice's rshunt option, 1 pA per volt, against currents of 1 uA and more) removed every singular matrix and every fallback of that run, and the 30-sample runs at slow_cold, codes 3 and 0, then completed (sigma 1.59 % and 1.83 %). The option is set for every simulation of both configurations.

F29. The margin bench's trip point inside the hysteresis window
---------------------------------------------------------------
The margin bench took its operating points in a fixed order and jumped to the trip point (FS/2, FS) from (+FS, +FS). That point lies inside the hysteresis window, where the comparator has two states, and at slow_cold, code 3 the jump needed ngspice's transient fallback, which came back half switched and read -403.6 mV on the y buffer's legs. The points now run one step of one input at a time out of zero input, and the trip point is reached from below in eighths of full scale, with the flag low. The same run then needs no fallback and reads -37.5 mV.

F38. Tracks along the whole core took the phase margin
------------------------------------------------------
With the core extracted, the loop bench read 4.3 degrees at typ, code 3, where the schematic reads 58.4 (sum loop at (+FS, +FS), ``signoff sim signoff/vinpowertrip.toml loop --corner typ --at code=3 --samples 0``). Every metal3 track ran from the left end of its cell, where the ports were labelled, to its rightmost pin, and every net with both a top and a bottom track ran on to a strap column beyond the last capacitor, so most tracks were 1.5 mm long at a 0.8 um pitch. Each net carried 0.7 pF to 1 pF, about 330 fF of it to its neighbour. Run by hand with the coupling capacitors moved to ground the margin was 16 degrees, and with no wiring capacitance 62, so the total load was the cause and not only the coupling. Removing the wiring of one net at a time showed which nets count: s2 (7 degrees), g1 and g2 (10) and f2 (4), while d3, s1 and the error nodes hardly mattered.

Each track now runs only over its own pins, its port label sits at its left end, and a net with a top and a bottom track is strapped in the free column that adds the least track, with strap columns left between the groups of the row. The s1 feed's resistor chain and capacitor moved next to F1, every second piece of RL is turned round so that its inner nodes join on one side, and the track pitch is 1.6 um. The s2 loop nets now carry 60 fF to 150 fF, and the extracted loop margin is 48.9 degrees at typ, 47.9 at slow_cold, 51.9 at fast_hot and 51.7 at fast_hot_low.

F39. A ramp read the reference-good threshold low
-------------------------------------------------
The first reference bench read the leg's threshold from a 60 us transient ramp of iref. With RP at 0.5u x 31u it gave 1.525 uA, 2.118 uA and 0.754 uA at typ, at -40 C and 3.6 V and at 125 C and 2.7 V, against 1.605 uA, 2.175 uA and 0.89 uA from a DC sweep of the pin, up to 15 % low when hot. A ramp four times slower was still 1 % to 5 % low. The leg has one state, so the threshold now comes from a DC sweep of the pin from 10 uA down to zero.

F40. A transient through the comparator's own flip
--------------------------------------------------
With RP at 33u, the reference bench stopped with "timestep too small" at node iref at typ, -40 C, 3.6 V, 54.8 us into an iref ramp, where the comparator flips by itself with about 4.2 uA left on the pin. The flag states now come from transients that hold iref and the inputs after the supply ramp, so no transient ramps through that flip.

F41. The code-change bench read pmon at a quarter of the product
----------------------------------------------------------------
The code_change bench still scaled pmon by 4, as the first circuit's quarter-size copies did, after pmon became a fifth-scale copy with the range margin of the second revision. Its product figures therefore read 0.8 of the true value (the settled product 33 % where it is 40 %). It now scales by 5, as the sweep bench does.

F42. A cold operating point at a plane corner after the reference-good leg
--------------------------------------------------------------------------
With the reference-good leg in the comparator and the core extracted, ``make corners`` read one mismatched power-up case at slow_cold, code 3: at (-FS, +FS) the ramp settled with the flag low as it should, but the bench's fresh operating point failed every stepping, came back from ngspice's transient fallback with s2d 2.3 V away and the flag at 0.23 V. The bench now takes each DC state from zero input in quarter steps of one input at a time, as the margin and loop benches do, with 500 Newton iterations for a first point and 200 for the next, as the other DC benches allow. All five cases then agree within 0.03 mV at slow_cold, typ and fast_hot_low. One step at slow_cold still needed source stepping, and none the transient fallback.

F43. The low-voltage diodes' follower currents did not cancel at code 0
----------------------------------------------------------------------
The first low-voltage diode connection of the buffer's core units (D1, attempt 1 of this round) met the headroom: at slow_cold every buffer device kept at least 178.7 mV at codes 0 and 3 (``signoff sim signoff/vinpowertrip.toml margin --corner slow_cold --at code=0 --samples 0 -j 1``), where the followers had read -22.0 mV (XFP, code 0) and 109.0 mV (XFN). But each follower's current Ib passes through the units it serves and from there into every copy, and the two were not equal: XNB (2u x 5u on vbp) gave 1.05 uA and XPB (2u x 20u on the iref line) 0.93 uA at slow_cold, both against 1 uA drawn, because narrow devices copy their diode poorly (F2). At code 0 the whole difference reaches the legs, 2.5 x 0.12 uA, and the worst product error of the sweep bench rose from 1.656 % to 2.894 % at typ, code 0, and from 3.537 % to 5.522 % at fast_hot_low, code 0 (``signoff sim signoff/vinpowertrip.toml sweep --corner typ --at code=0 --samples 0 -j 1``). XNB is now 4u x 10u and XPB 4u x 40u, as wide as the class-AB stack's own copies, and both give 0.99 uA to 0.98 uA.

F44. Low-voltage diodes: the follower current still costs accuracy and headroom in the copies
------------------------------------------------------------------------------------------
With the follower currents equal (attempt 2), the buffer keeps its headroom at slow_cold, but three figures still moved the wrong way against the circuit before D1, so this attempt misses part of its aim, which was to close the headroom without moving any other figure the wrong way. The sweep bench reads 2.126 % at typ, code 0 (1.656 % before) and 4.391 % at fast_hot_low, code 0 (3.537 %). Both rows still pass, but the corner margin shrank. The buffer line of the error budget (``make budget``) rose from 0.725 % to 0.746 % at typ and from 0.803 % to 0.828 % at slow_cold, about 0.02 % of it from the followers' own currents (XNB and XPB, new terms), the rest from the copies' changed gm/I. The subtractor's XYPO, which copies the y buffer's NMOS units into ed, reads 90.3 mV at code 0 and 149.9 mV at code 3 at slow_cold, against 129.1 mV and 159.2 mV before, because its branch carries 2.5 Ib more at full scale. The trip delay grew from 139.3 ns to 186.9 ns at typ and from 164.7 ns to 224.5 ns at fast_hot: the units' gate line now charges through the follower, whose current stops at Ib when the unit current rises. The rest of the product error at code 0 is not yet traced. Candidates are the units' VDS, now 0.4 V to 0.9 V against the legs' 0.72 V to 0.82 V, and the units' share of Ib at low current.

F53. The product's gain against IB read at a quarter of full scale
------------------------------------------------------------------
The first model bench fitted alpha from pmon in the pin sweep with Ix at a quarter and Iy at all of the reference's full scale. There pmon rose by 13.8 % from 10 uA to 3 uA at slow_cold, but at the trip point (Ix near half of full scale) only by 8.7 %, because part of the rise does not grow with Ix. The model then tripped low at low references: 43.6 % against the block's 45.6 % at 3 uA (a match of 2.0 %, on the row's limit) and 46.1 % against 47.4 % at 5 uA at slow_cold, and 47.1 % against 48.1 % at 5 uA at typ (``signoff sim signoff/vinpowertrip.toml model --corner slow_cold --at code=3 --samples 0 -j 1``, that first bench). alpha now comes from a third, coarse pin sweep with Ix at half and Iy at all of full scale, where pmon is read whatever the flag does, and the same runs match within 0.20 % at slow_cold and 0.006 % at typ.

F54. Check sweeps in 0.25 % steps needed the transient operating point
-----------------------------------------------------------------------
To save CPU time the trips at 3 uA and 5 uA were swept in 0.25 % steps. At typ with 3 uA into iref, where the comparator's limit has fallen to half, three points near the fold needed ngspice's transient operating point after every stepping had failed, and the bench took 131 s of CPU against 95 s in 0.2 % steps (model bench at typ, code 3). The crossing was still right (26.1 %), but a rescued point can come back in the wrong state (F22). The sweeps now use 0.2 % steps up to 75 % of full scale, and no point needs a rescue at any lock corner.

F55. Trips at other references with Iy at 40 uA
------------------------------------------------
Our first check of the model at other references held Iy at the 40 uA of a 10 uA reference, as a sensed current would stay in a chip. Run by hand on the block (DC sweeps of Ix through the fixture, core extracted), the flag rose at 7.25 % of 40 uA with 5 uA into iref at typ and at 6.25 % at slow_cold, and with 3 uA it was high from zero Ix at typ, slow_cold and fast_hot. Iy is then 2 and 3.3 times the full scale of that reference, beyond the squarer loops' range, and at 3 uA pmon already reads 4.8 uA of product at zero Ix, three times the 1.56 uA limit. No fit to full scale can follow that, so the bench checks the trip with Iy at the reference's own full scale, and only asks that the model's flag is high at 3 uA with Ix and Iy at 40 uA, where its inputs saturate, as the block's flag is.

F56. Codes 1 and 2 interpolated linearly in m
---------------------------------------------
The model first weighted the code-3 fit by m/3 at codes 1 and 2. Against a grid sweep of the block at codes 1 and 2 at typ (the model bench's grid deck at those codes, on the netlists and card of the typ model run), pmon was off by up to 0.39 % and 0.22 % of IB. The nearer fit alone gave 0.64 % and 0.10 %. Weighting by 4m/(3(1 + m)), linear in the buffers' division 1/(1 + m), gives 0.13 % and 0.09 %, against 0.07 % for a fit made at each code, and the model now does that.

F57. Shorter s2 resistors took the s2 feed's headroom
-----------------------------------------------------
At slow_cold_fast_cap (ss, 2.7 V, -40 C, MIM at bcs) the sum loop kept 43.45 degrees at (+FS, +FS) with the core extracted. Removing the extracted wiring of one group of nets at a time in a copy of the loop bench's deck showed where the degrees went: s2s 6.2, g1 and g2s 6.6, f2s 3.4, and all four together 17. The s2 resistors at 25 kohm (48 um instead of 78 um) raised the margin to 49.5 degrees (``signoff sim signoff/vinpowertrip.toml loop --corner slow_cold_fast_cap --at code=3 --samples 0``), but the margin bench at slow_cold, code 3 then read -918.9 mV on F2d at (-FS, +FS): the resistor draws (s2d - c2)/R from the feed, which ran into triode (VDS 15.8 mV) and the difference loop lost its servo. At 40 kohm the same device keeps 244.3 mV. The resistors stay at 40 kohm.

F58. s2 resistors beside the loop devices
-----------------------------------------
The s2 resistors sat at the far end of the squarer pair's row, so we drew them between the s2 feeds and the loop devices. The extracted wiring of s2s grew from 121.7 fF to 142.3 fF (``signoff extract signoff/vinpowertrip_core.toml squarer_pair``), because the M2 of each loop sits at both ends of the common-centroid group and the s2 track spans the group whatever the resistor's place. Of the 122 fF, 49 fF couple to vdd and 26 fF to vss, mostly along the feed's own drain and the loop devices' wells, which a change of order does not reach. We kept the old order. Shorter s2 nets need the loop devices in more than one row.

F59. The bandwidth bench linearised an unstable state
-----------------------------------------------------
At ff, -40 C, 3.6 V the bandwidth bench read 7.18 MHz with the core extracted and a 4.6 % droop from 100 kHz to 1 MHz, which looked like a pole-zero doublet near 0.3 MHz. Its operating point at (0, +FS) had failed gmin and source stepping and come back from ngspice's transient fallback with pmon at 5.18 uA, 2.6 times the full-scale product at zero Ix, es at 0.58 V and d3s at 0.29 V: the sum loop's M3 nearly off. A transient that starts in that state leaves it within 100 ns and settles with pmon at 22 nA, and a 10 us supply ramp settles there too, so the state is an unstable equilibrium of the sum loop, and the ac run had linearised it. The droop was its right-half-plane pole and zero. Stepping Iy, Ix or the temperature towards that point found it again at random (Newton converged into it directly from a neighbouring point at 34 uA), so an operating point cannot be trusted there. The bench now takes the response from a transient: a 5 us supply ramp, then a step of Ix from zero to 5 % of full scale at 12 us, with the gain at each frequency computed from the step response. It fails when pmon is not near zero before the step or when the settled step is not the product's. At fast_hot_low, on the same circuit, the step reads 8.52 MHz and an ac run at the settled operating point 8.63 MHz. At ff, -40 C, 3.6 V it reads 12.56 MHz with no droop.

F48. The replica's gate on every cascode of the I3d copies
----------------------------------------------------------
With one fixed gate vcp, XPIC, the cascode of the I3d diode XPI, read -37.3 mV at (+FS, -FS), code 3, at slow_cold, where the branch carries only a few microamperes. Its gate vcpi now comes from a replica of the branch (XPR and XPRC, fed by one more D3d finger, XIR, as described in Headroom, section Subtractor). In the first version the cascodes of the copies, XCP and XCPq, sat on vcpi too, with XCPq widened from 8u to 32u. The margin bench then kept every subtractor device above 180 mV at slow_cold (``signoff sim signoff/vinpowertrip.toml margin --corner slow_cold --at code=3 --samples 0 -j 1``, and code=0), but the sweep at typ, code 0 read 2.17 % against 1.656 % before, worst at (+FS, -FS) (``signoff sim signoff/vinpowertrip.toml sweep --corner typ --at code=0 --samples 0 -j 1``). At that point I3d is small, while XCP still carries the limit XLIM (IB/2) and XCPq the y half unit XYQP, so their VSG stays well above the replica's and the nodes sp and spq rise towards vdd. In an operating point of our own on the schematic at typ, code 0, (+FS, -FS), XYQP kept 64 mV of VDS - Vdsat and XLIM 60 mV. The fast corners were not run on this version. XCP and XCPq went back to vcp (F49).

F49. XPI in triode at the fast corners
--------------------------------------
With XPIC alone on vcpi and the copies' cascodes back on vcp, every subtractor device kept at least 185.8 mV at slow_cold, and code 0 at typ read 1.714 %. The sweep at the fast corners read 9.14 % to 11.2 % at fast_hot and 10.44 % to 12.24 % at fast_hot_low over codes 0 to 3 (``signoff sim signoff/vinpowertrip.toml sweep --corner fast_hot --at code=3 --samples 0 -j 1``, limit 6 %), worst at (-FS, +FS), where XPI carries about 110 uA. vcpi sits two VSGs below vdd (XPR and XPRC), and XPI's VSD is that sum less XPIC's VSG, so it keeps one threshold voltage. From slow_cold to fast_hot the threshold falls by about 0.4 V while XPI's Vdsat at 110 uA rises from 0.45 V to 0.60 V, and XPI went into triode (VSD 0.58 V against Vdsat 0.60 V in a DC sweep of our own of the branch alone at fast_hot), while XP1 and XP2 stayed at about 1 V of VSD on the fixed gate.

The copies' cascodes are now on vcpi at XPIC's current density: XCP 35u for the five fingers of XP1 and XCPq 7u for the one of XP2, against XPIC at 77u for the eleven of XPI. XP1 and XP2 then keep XPI's VSD whether it is saturated or not. The limit XLIM and the y half unit XYQP moved onto cascodes of their own on vcp (XLC, XYQC), so the current they carry no longer sets the VSD of the copies. The sweep then reads 2.895 % at fast_hot, code 3, and 3.35 % at fast_hot_low, code 0, and the least subtractor margin at slow_cold is 185.5 mV (XCP, code 3).

F50. A fresh operating point at (-FS, +FS) through the replica's well
---------------------------------------------------------------------
In the first drawing of the replica, XPR sat on top (source and bulk at vdd) and XPRC below it in a well of its own. The loop bench then stopped at slow_cold and at slow_cold_fast_cap with "|T| is not above 1 at the lowest frequency" for the sum loop at (-FS, +FS) (``signoff sim signoff/vinpowertrip.toml loop --corner slow_cold --at code=3 --samples 0 -j 1``). The operating point before the AC analysis was right, but the AC analysis takes a fresh one, which failed gmin and source stepping there and came back from ngspice's transient fallback in a second state, with the difference loop's feed diode at 1.4 mA and ed at 2.37 V. We swapped the two diodes, XPRC on top with its bulk at vdd and XPR below in its own well. Both still run without body effect, so vcpi is unchanged and the margin bench reads the same figures, and the loop bench now runs at all five corners (43.46 degrees at slow_cold_fast_cap, where the row was already pending at 43.45), with no fallback at slow_cold and slow_cold_fast_cap and one at typ that lands in the right state (every phase margin within 0.6 degrees of the circuit before the replica). The fix is numerical and was found by trial, so the drawn order of the two diodes should be kept.

F60. Unstable equilibria found by Newton at slow_cold
-----------------------------------------------------
With the error-node capacitors enlarged (the layout only, so no DC change), the margin bench at slow_cold, code 3 read -369.2 mV on the subtractor's y copy at (0, +FS). Its operating point there had d3s at 0.20 V, pmon at 6.28 uA and the flag high at zero Ix: the sum loop dead, as in F59, but now at slow_cold and reached by Newton directly from (0, 0.75 FS), not through the transient fallback. A 10 us supply ramp to the same inputs settles with d3s at 0.80 V and pmon at 37 nA. In the dead state the s2 feed F2s is off and s2s is held up by the current that the difference loop's s2d pushes through Rd and Rs into it. An NMOS of W/L 0.05 on vbn from each f2 node to vss now draws IB/20 through the feed's diode, so the feed always carries at least IB/5 into s2 and the state has no solution. The loops see it nowhere else, because the error amplifier A carries the feed's current less IB/20. With it the same run converged into the right state at (0, +FS) at slow_cold, and at ff, -40 C, 3.6 V every step of Iy from zero to full scale converged too, where nine of fifteen steps had fallen into the dead state.

The buffer's low-voltage diodes then showed a second case at (+FS, +FS), slow_cold, code 3: Newton's solution had the x buffer's gate line at 1.85 V and XO1N sinking 65 uA (margin -517.5 mV), and a transient from that solution returned within 5 us to the state of a supply ramp (gate line at 1.31 V, pmon at 2.05 uA). Rather than chase each such solution, the margin bench now runs a 4 us transient from every point's operating point and reads the devices at its end, so an unstable equilibrium is left before it is judged. A run then takes about 3 min of CPU a code instead of 10 s.

F61. Thick-oxide strips along a shared guard ring
-------------------------------------------------
The first shared guard rings used the kit's narrowest tie diffusion (0.30 um). Where a ring runs clear of its units, the thick-oxide layer that Magic draws round the ring's diffusion is only 0.84 um wide, and the kit's deck flagged TGO.f (0.86 um) on eight ring sides of the subtractor. The ring's diffusion is now drawn 0.36 um wide, which gives 0.90 um.

F62. An NMOS in the n-well ring of a PMOS group
-----------------------------------------------
In the first three-row squarer pair the bias sink XLN sat with the LP replica's units, whose shared ring is an n-well on s1. Magic extracted the NMOS in that well as a varicap and LVS failed. A shared ring takes its kind from its units, so the units of one ring must all be NMOS or all PMOS. XLN now ends the I3 diode group in the substrate ring.

F63. Two drops of one net 0.54 um apart
---------------------------------------
The first three-row squarer pair failed M4.b (0.21 um) at (24.83, 33.74): two metal4 drops of one net, one rising from the row below and one falling from the row above, met at the same track 0.54 um apart and left a 0.14 um notch between their via pads. Wires of one net that close now get a metal4 bridge across the gap.

F64. One track for a net that rises and falls
---------------------------------------------
A net that leaves the row below a channel upwards and the row above it downwards first had one track in the middle of the channel. With two such nets (es and vss between the squarer pair's loop row and I3 row) one of them always lies above the other, and a vss gate drop rising past the es track came within 0.47 um of an es drop falling onto it. Such a net now has one track among the rising nets and one among the falling nets, joined by a strap.

F65. The well tap of XM3d beside its source's drop
--------------------------------------------------
In the compact squarer pair, the tap of a ring whose bulk is not the unit's source stood on the ring's right side, 0.51 um from the source's metal4 drop. The correct layout has no such unit, so DRC and LVS passed, but the planted fault loop_well_net (XM3d's well on s2s) could not be drawn: the script stopped on the two metal4 wires, and the fault check counted the failed build as no catch. The tap now stands 0.3 um outside the ring, and the fault is caught by LVS of the squarer pair (``signoff run signoff/vinpowertrip_core.toml -j 2``).

F66. The loop bench's cold, high-supply pass at (-FS, -FS) on the compact core
------------------------------------------------------------------------------
With the compact squarer pair and subtractor, ``signoff sim signoff/vinpowertrip.toml loop --corner slow_cold_fast_cap --at code=3 --samples 0 -j 1`` reads 52.06 degrees (51.49 with the one-row core), worst in the sum loop at (+FS, +FS). At fast_hot the same command prints 54.18 degrees for the corner itself (54.05 before), but then stops in its pass at ff, -40 C, 3.6 V: the sum loop at (-FS, -FS) has |T| of 7.1e-5 at 1 kHz, so "|T| is not above 1 at the lowest frequency". A deck of our own with the same netlists showed that the operating point there fails Newton, gmin and source stepping and comes back from ngspice's transient fallback, as in F50 and F59, here with the sum loop dead. The one-row core converged at the same point. The loop bench still takes its operating points by Newton, and we have not yet moved it to a settling transient as the margin and bandwidth benches do, so the fast_hot row has no value with this core.

F70. The gate-shift resistors as one array of the kit's generator
-----------------------------------------------------------------
We first drew each chain of sixteen 0.5 x 50 um pieces as one rppd of the kit's generator with nx 16, which puts the pieces 0.98 um apart in one ring. KLayout then reported EXTB.b (30 places, EXTBlock space 0.31 um) and EXTB.c (68 places, EXTBlock space to pSD 0.31 um), because tools/extblock.py grows the marker 0.2 um round each body and the ring's pSD runs 0.8 um past the pieces' ends (``signoff run signoff/vinpowertrip_buffer.toml --only drc,lvs -j 2``). Every piece is now a generator cell of its own without a ring, at a 1.4 um pitch, and the chain is joined on metal2 at alternate ends. LVS does not compare resistor bodies, so no ring is needed.

F71. A second GDS write drops the resistors' pSD
------------------------------------------------
The buffer's script wires the chains after rows::finish, which has already written the GDS once, and then wrote it again. LVS found no rppd at all (0 in the layout, 2 merged chains in the schematic). The GDS of that second write had no pSD over the resistor bodies, and Magic's extraction needs pSD to see an rppd, while the first write in the same session and a write from a fresh session of the saved cell both carried it. The script now saves the cell and has a second Magic process write the GDS.

F72. Magic drops a unit placed on an equal one
----------------------------------------------
The rows are stacked only in rows::finish, so every row is placed at y = 0 first. The NMOS rows 2 and 3 both began with an equal dummy at x = 0, and Magic placed the second on top of the first and then discarded it, so rows::finish stopped on a unit without terminals (dummy5). Row 3 now starts 1 um to the right.

F73. nBuLay notch beside the PMOS group's n-well
------------------------------------------------
Each NMOS follower (XBN, XFN) sits in a p-well of its own over nBuLay, inside an n-well ring that overlaps the tie ring of the PMOS group to its left and so is tied to vdd. The kit's deck grows nBuLay under every n-well wider than 3 um, and under the merged n-well of the group and the ring that grown layer ended 0.15 um short of the drawn nBuLay (NBL.b, space or notch of 1.5 um, at both followers). The drawn nBuLay now runs on under the whole left side of the ring, so the two join. The deck's NBL.e only counts N+ diffusion of another net, so the group's vdd tie ring inside that nBuLay is allowed.

F80. The loop bench lost the comparator's followers in the extracted cell
--------------------------------------------------------------------------
The loop bench opens the comparator's input loop at the gates of its two followers, which it found as every device on gate a with its source on in and any drain. In the extracted comparator Magic lists XFN as ``in a vdd`` and XFP as ``in a vss``, drain and source the other way round, so the search found neither and the bench stopped with "no device in comparator with drain \*, gate a, source in" (its own search run on ``signoff extract signoff/vinpowertrip_comparator.toml comparator``). Allowing the swapped order with a wildcard drain would also catch a device whose drain is in, which the bench's tests refuse on purpose. The bench now looks for the two followers by their full pairs of nets (vdd and in, vss and in), which match in either order, and moves both gates onto the break together.

F90. No operating point for the broken difference loop at ff, -40 C, 3.6 V
--------------------------------------------------------------------------
The whole sign-off after the buffer's low-voltage diodes and the s2 feed floors stopped the loop bench at fast_hot and fast_hot_low, in the run at -40 C and 3.6 V that the fast corners add: "no operating point at cold_high_difference_ix_minus_iy_minus". The deck with the difference loop broken (the s2d feed's gates on brk, a 1 GH inductor to f2d for DC) failed gmin stepping, source stepping and the transient fallback at (-FS, -FS), with every node at NaN, whichever way the inputs approached the point: in steps of Iy down to 1 % of full scale, or along Ix from (0, -FS). The same point of the closed circuit converged from the same path, so the point has a solution and the inductor's extra branch only changes Newton's path. A gmin of 1e-10 S converged into a second state with the flag low at a product of +FS squared, which we did not take. A 10 Gohm shunt on every node (``option rshunt=1e10`` in the loop deck, 1 Tohm elsewhere) converged at every point with the flag high at (-FS, -FS), and the margins of the eight points that converged before moved by less than 0.01 degree. The loop bench now sets it in every deck.

The power-up bench stopped in the same run at typ and slow_cold_fast_cap, in the ramp at (-FS, -FS), with a timestep too small on iref at 7.37 us (vdd at 2.4 V). With the same 10 Gohm shunt in a copy of its deck the ramp at typ ran through and every case settled in the state of its operating point, so the power-up deck sets it too. The thd bench at 10 kHz and 30 kHz (``make thd_curve``) stopped the same way at typ, where the flag switched as Ix passed half of full scale (8.96 us and 36.5 us). There the shunt did not help at 30 kHz, but the deck's KLU solver was the cause: without it both runs passed, with or without the shunt, and so did a run with trapezoidal integration and KLU. The thd deck now uses ngspice's default solver and no shunt.

F91. The fundamental collapses under a full-scale sine at 1 MHz
---------------------------------------------------------------
``make thd_curve`` on the block with every cell drawn read 0.36 % at 10 kHz, 0.62 % at 100 kHz and 1.87 % at 300 kHz, but at 1 MHz and 2 MHz the fundamental at pmon fell to 0.158 uA and 0.655 uA against the product's 2 uA, so the thd bench gives no THD there. After the row orders of F92, the same target (in the clean clone of the CI run of commit e35cf12) read 0.40 % at 10 kHz, 0.56 % at 100 kHz and 1.45 % at 300 kHz, and the fundamental fell to 0.154 uA and 0.643 uA at 1 MHz and 2 MHz, so the collapse stays. The second revision's curve read 3.2 % at 1 MHz with the fundamental in place. The same collapse at 1 MHz appears with the buffer on its schematic (0.116 uA) and on the third revision with only the core drawn (0.120 uA, ``signoff sim signoff/vinpowertrip.toml thd --corner typ --at code=3 --at freq=1e6 --samples 0`` at that commit), and with or without KLU, so it came with the third revision's circuit and not with the drawing or the solver. The error-node capacitors that grew to 120.2 um square are the first suspect, because a full-scale swing at 1 MHz asks the error nodes for more slew than at 300 kHz, but we have not run the sine with the smaller capacitors, and the waveforms have not been read. No row judges THD above 100 kHz. The curve now lists such a point with its fundamental and no THD.

F92. Every cell drawn: trip delay and THD over their limits at fast_hot
-----------------------------------------------------------------------
The first whole sign-off with every cell drawn and extracted (clean clone of the commit before this note, 49 min 24 s on 8 cores) read a trip delay of 321.57 ns at fast_hot against the limit of 300 ns, and a THD of the transistors of 1.009 % at fast_hot, 100 kHz, against 1 %; the core-only run had read 234.1 ns and 0.799 %. The bandwidth fell from 9.07 to 6.66 MHz at the same corner, still above the limit of 5 MHz. With the buffer on its schematic and the rest drawn, ``signoff sim signoff/vinpowertrip.toml delay --corner fast_hot --at code=3 --samples 0`` read 276.24 ns; with the comparator on its schematic instead, 279.05 ns: each cell's wiring added about 43 ns. At typ the buffer on its schematic gave 10.82 MHz and 229.08 ns against 7.465 MHz and 270.34 ns drawn. In copies of the extracted buffer the wiring (1300 fF by the buffer configuration's wiring figure) is spread over many nodes: removing only the gate lines' capacitance (gn, gp and the gate-shift taps) gave 7.73 MHz, keeping only theirs 9.44 MHz, and removing that of the input, follower and output nodes 9.31 MHz, so no single net carries the loss.

Attempts, in order:

1. Comparator rows reordered so that the units on in, a and b sit under the PMOS gain stage (in 32 to 17 fF, a 31 to 21 fF, b 24 to 16.5 fF): 301.48 ns at fast_hot, still over.
2. Comparator rows with the long units (XHS, XQN) and the reference-good leg at the left and the followers and second stage at the right end of the PMOS row (in 15 fF, a 17 fF, b 11 fF): 290.92 ns at fast_hot with the buffer as before. Kept.
3. Buffer: the two followers side by side, after the PMOS crossover group (in 28 to 21 fF, bp 61 to 39 fF): THD at fast_hot 0.9478 %, delay 272.98 ns and bandwidth 7.189 MHz at fast_hot (``signoff sim signoff/vinpowertrip.toml delay bandwidth --corner fast_hot --at code=3 --samples 0 -j 2``). Kept. Two further floorplans of the buffer did not lower its wiring and were not kept: the gate-shift chains in a row of their own on top (THD 0.9458 %), and the PMOS units split over two rows.

The comparator is now 59.65 x 74.06 um (4,417.7 um2, was 4,710) and the buffer 151.41 x 172.18 um (26,070 um2, was 26,388). Layout's strap search needed one change for the new comparator: a net whose pins lie close together may find every column of its reach taken, and its strap then stands just outside the reach. Both cells pass DRC, LVS and their LEF check (``signoff run signoff/vinpowertrip_comparator.toml --only drc,lvs,lef -j 1`` and the same for the buffer).

The same sign-off also showed two faults of our own. The test target piped each configuration's run into tee under pipefail, so the first configuration's SIGNOFF FAIL stopped the loop and the four cell configurations never ran; every configuration now runs, and the last line of each report decides. The corners table refused the THD rows, whose place names the frequency after the code; such a parameter now goes into the row's note.
