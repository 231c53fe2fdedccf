Design review
=============

The plan was reviewed before design work, and a second reading of the plan added two cases (S1, S2). The first circuit was then reviewed on its netlists and runs (C1 to C7), and the revised plan once more (V1 to V5). The block with its core drawn was reviewed on its netlists, layout scripts and runs at the crossings (D1 to D8), and the third revision of the plan once more (W1 to W5). This table keeps each finding with the run that covers it. The second revision's figures come from the benches named in the last column at the four lock corners, in the whole sign-off with the squarer pair and subtractor extracted unless noted as schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The squarer leaves square law at the trip point, where the sum loop's weak device carries IB/16. At a loop overdrive of 0.2 V the product reads 5.8 % high.
     - blocks function rows
     - Loop devices run at W/L = 4 (Vov near 0.4 V at IB, typ). The residual is kept as a systematic line of the budget.
     - sweep at typ, codes 0 to 3, grid includes (FS/2, FS) and (FS, FS): worst 3.87 % (see Review runs)
   * - R2
     - The shared s1 node had nothing to servo on, and a fixed feed matches only one load.
     - blocks the squarer
     - Changed from the plan. The s1 servo was built and oscillated together with the two s2 servos (doc/failures.rst, F3). M1 is now a diode on its IB sink and s1 is fed by a wide PMOS diode. The loop identity holds for any s1, so no servo is needed for accuracy, at the cost of headroom at slow_cold.
     - operating point of squarer_pair at the four input corners at slow_cold (Review runs)
   * - R3
     - M3 goes into triode when its drain drives the s2 feed gate.
     - blocks fast_hot rows
     - Changed from the plan. M3's drain now goes into an NMOS diode, so it cannot leave saturation, and the M4 drain is the error node. This also removed a latched state of the first topology (doc/failures.rst, F1).
     - loop bench prints VSD - Vdsat of each M3 at x = +-2 IB; fast_hot run in Review runs
   * - R4
     - The speed budget missed 5 MHz on its own numbers.
     - blocks bandwidth
     - 2x legs go straight into the error nodes, pmon uses quarter copies, and the error-node capacitors were sized for stability first. Bandwidth is measured, not assumed.
     - bandwidth bench at typ, slow_cold and fast_hot (Review runs)
   * - R5
     - A transient trip ramp reads late and costs hours of CI.
     - costs margin and CI time
     - Trip and hysteresis come from DC sweeps with 0.1 % steps near the crossings (0.05 % in the model bench, which runs once a corner).
     - trip bench at typ against two transient ramps (Review runs)
   * - R6
     - The error budget left out common terms and used one device's sigma for a mirror.
     - costs margin
     - The budget script computes every line from drawn areas and gm/I at slow_cold, with pairs where a ratio is involved.
     - make budget; trip_point mismatch runs in signoff
   * - R7
     - The model centred its hysteresis on the limit.
     - blocks model_trip_match
     - The model adds Ihys (1 + s)/2, only in the high state, and takes Ilim and Ihys from the block's rising and falling crossings at each corner. Written as Ihys s, its rising crossing moved from 50.2 % to 55.8 % at typ.
     - model bench, row model_trip_match: 0.0001 % at the four lock corners in the whole sign-off; the Ihys s form was run once by hand at typ
   * - R8
     - With iref open the flag is undefined under overload.
     - missed trip in the field
     - A reference-good leg in the comparator compares a unit copy of iref (RC) with the current of a long PMOS (RP) and pulls the second stage low, so the flag high, while iref is below its threshold. Without it, the flag with the pin open and both inputs at full scale sat between 2.0 V and 2.5 V and was still moving 30 us after the supply ramp, in all three conditions at typ and at fast_hot.
     - reference bench (own row reference, 0 wrong states at the four lock corners)
   * - S1
     - A reference-good leg with its own small current, set to trip at 5 uA at typ, reads a good 10 uA iref as missing at ff, -40 C, 3.6 V, because its own current rises with mobility and supply. The flag would then stay high on a healthy chip.
     - blocks the reference-good leg
     - RP is 0.5u x 33u with its gate at vss, which puts the threshold at 1.52 uA at typ, 2.19 uA at ff, -40 C, 3.6 V and 0.77 uA at ss, 125 C, 2.7 V (DC sweep of the pin).
     - reference bench, which runs -40 C, 3.6 V and 125 C, 2.7 V inside the deck at every lock corner, so at ff on fast_hot and ss on slow_cold
   * - S2
     - The class-AB bias stack has no spare voltage at 2.7 V, -40 C, ss, and body effect on its NMOS diode and follower (sources near 1.35 V) adds about 0.2 V, leaving the current sources short of 150 mV margin.
     - margin row not measured
     - The class-AB NMOS diode and follower have their bulk tied to their source, which needs an isolated p-well in layout. The stack's mid point is held at vdd/2 by a PMOS divider, so both sources see about vdd/2 minus one VGS. The slow_cold margin check of every current source is not built yet.
     - listed in signoff/pending
   * - C1
     - The s2 servo lost its phase margin at the plane corners (29 degrees at typ, 20.5 at ff, 125 C, 2.7 V), because s2 had no conductance but gm3, which vanishes where x reaches 2 IB.
     - blocked loop_stability
     - Fixed. Range margin k = 1.25, a 40 kohm rppd from each s2 to a node c2 held by a MIM capacitor (no current at zero input), 95 um error-node capacitors sized at the plane corner (Design failures, F13 to F19).
     - loop bench over the nine plane points and the comparator in both flag states: 58.1 to 58.6 degrees on the schematic, 47.9 to 51.9 with the core extracted (F38), at the four lock corners
   * - C2
     - Product error at the range end, 7.0 % at fast_hot, code 0, where one loop device carried no current.
     - blocked function_corners
     - Fixed by the range margin (the weak device carries IB/16 at the plane corner) and by buffer NMOS fingers short enough for the lower error nodes (F23).
     - sweep bench, every code at every lock corner, core extracted: 1.53 % to 3.54 %
   * - C3
     - Fold-back in the third quadrant: at fast_hot with Iy = -FS the flag fell again from Ix = -1.39 FS.
     - missed trip under overload
     - Fixed. The s1 feed drop leaves F2 room to deliver 75 uA into the sum loop at (-2 FS, -FS) (F17).
     - overload bench and its own row, codes 0 and 3, every lock corner: no wrong point
   * - C4
     - An M2 sink 128 mV into triode at slow_cold, because the s1 diode feed dropped 0.95 V.
     - broke the 150 mV rule
     - Fixed for the squarer pair: the feed's gate is shifted below s1 (D of 0.68 V to 0.74 V at slow_cold), and every squarer source keeps 199 mV or more. The row stays open for the class-AB followers and two cascode points (F12, F24).
     - margin bench, row current_source_margin, listed in signoff/pending
   * - C5
     - Trip sigma was dominated by the buffer (2.20 % of 2.45 %), and the budget script used hand estimates of the leg currents.
     - cost margin, stretch row missed
     - Fixed. Copies sized against their poles, the I3d copy in PMOS at 2.2 times, the budget taken from operating-point currents, and ``make attribution`` checking it one cell at a time (Error budget).
     - trip_point rows; make attribution, within 12 % of the budget per cell
   * - C6
     - About one trip run in fifteen reached its first operating point only by ngspice's transient fallback.
     - a hidden second state or an unsettled start
     - Not the circuit. The fallbacks sit at the comparator's fold or at a fresh operating point at the start of a sweep segment, and a supply ramp at the same inputs settles on the right state (F11, F22). The DC benches now allow 500 iterations for the first point and 200 at each sweep point.
     - powerup bench and its own row at every lock corner: every case settles on the DC state
   * - C7
     - A live code change from 3 to 1 pulses the flag for about 180 ns.
     - minor, the code pins are static straps
     - No change to the circuit. The behaviour is recorded for the datasheet.
     - code_change bench (no row), run by make datasheet with the core extracted: 152 ns to 417 ns of flag, product peak 103.5 % to 110 % at the four lock corners (datasheet, Code change)
   * - V1
     - A ceiling of 0.5 V on the s1 feed drop leaves the s2 feed no room at (-FS, -FS).
     - would block margin, function and overload
     - Followed. The drop sits in a window, 0.68 V to 0.74 V at slow_cold and 0.61 V to 0.70 V hot, nearly flat over the feed's current (F17).
     - squarer_op and overload benches
   * - V2
     - An error-node capacitor alone cannot hold the margin over the plane, because the ratio of crossover to the s2 pole spreads about 18 times.
     - would block loop_stability or bandwidth
     - Followed. The fixed conductance on s2 takes the spread down, and the capacitor is sized at the plane corner. Bandwidth stays at 10.78 MHz or more with the core extracted.
     - loop and bandwidth benches
   * - V3
     - Tight sigma targets cost more bandwidth than the budget allows.
     - would block bandwidth
     - Followed. Copies sized for their poles and sigma at most 2.0 % on the schematic. The buffer stage's own pole at zero input misses 16 MHz (F37), which the block's bandwidth absorbs.
     - bandwidth and trip_point rows
   * - V4
     - The range margin costs current: about 288 uA at k = 1.25 with the bleeds.
     - would block quiescent_current
     - Followed. k = 1.25 with the bleeds removed: 267.6 uA at typ in the CI run of commit 28d3d46, the reference-good leg and the low-voltage diodes of the third revision included.
     - quiescent bench
   * - V5
     - The new benches and the drawn core add CPU time.
     - costs CI time
     - The loop bench runs the nine points of each break in one deck, and power-up has its own short bench. With the core extracted a trip run cost 34 s of CPU, so the trip sweeps now end just past their crossings (the overload bench covers the product up to twice full scale), take 0.1 % steps near the crossings and solve with KLU, which brings a run to about 15 s.
     - CI wall time in the closing note
   * - D1
     - Current sources in triode at 2.7 V, -40 C, ss: the I3d diode's cascode XPIC at -37.3 mV where its branch carries under 2 uA, and the class-AB followers XFP at -22.0 mV (code 0, Ix = +FS).
     - blocked current_source_margin
     - Fixed by two circuit changes. Each buffer's core units are low-voltage diodes, whose drain sits a resistor shift below the gate line through a follower (Design failures, F43, F44; doc/headroom.rst). XPIC's gate comes from a replica of XPI and XPIC at a fifth of the branch current (F48 to F50), and XYPC is twice as wide. The least margin is now set by the class-AB bias stack's XBB.
     - margin bench, slow_cold, codes 0 and 3: 178.7 mV and 178.6 mV (was -36.8 mV and -37.3 mV)
   * - D2
     - Phase margin at the fast-capacitor corner: 43.45 degrees at ss, -40 C, 2.7 V with the MIM at bcs, and 45.83 at ff, -40 C, 3.6 V.
     - blocked loop_stability at the fifth corner
     - Fixed with larger error-node capacitors (1.6 times, 14,448 um2 each). Shorter s2 resistors took the feed's headroom (F57) and a new place for them did not shorten s2 (F58), so the degrees from shorter nets waited for the compact layout. With every cell drawn and extracted (CI run of commit 28d3d46) the least margin is 51.80 degrees, at fast_hot and fast_hot_low, and 52.13 to 53.55 degrees at the other three corners. The loop bench runs the fast process at -40 C, 3.6 V too, and gives the least of both.
     - loop bench at the five lock corners and at -40 C, 3.6 V in the fast process (README, Results)
   * - D3
     - Bandwidth halved at ff, -40 C, 3.6 V, with a 4.6 % droop from 100 kHz to 1 MHz read as a doublet near 0.3 MHz.
     - would cost margin
     - Wrong as a finding of the circuit. The bench's operating point there had come from ngspice's transient fallback and was an unstable equilibrium of the sum loop, which the ac run linearised (F59). The bench now reads the response to a step of Ix after a supply ramp, at the corner and at -40 C, 3.6 V, and fails when pmon does not settle at the product. A floor current in each s2 feed removes that equilibrium (F60).
     - bandwidth bench at the five lock corners, each also at -40 C, 3.6 V, with the droop up to 1 MHz (README, Results; doc/corners.rst)
   * - D4
     - The drawn cells are one row each, every finger in a ring of its own, with 2.15 pF and 1.67 pF of wiring.
     - costs area and margin
     - Fixed. All five cells are drawn in two to four rows on shared guard rings, each with its own configuration, LEF and row. The squarer pair went from 310,627 um2 and 2405 fF to 74,761 um2 and 1669 fF, the subtractor from 113,991 um2 and 2022 fF to 20,625 um2 and 1121 fF; the bias takes 5,804 um2 and 239 fF, the buffer 26,070 um2 and 1288 fF and the comparator 4,418 um2 and 188 fF, and the five cells 0.132 mm2 (doc/layout.rst, from the CI run of commit 28d3d46).
     - area and wiring figures of the four cell configurations; the block's rows with every cell extracted (README, Results)
   * - D5
     - The model ignores the iref pin and reuses the code-3 polynomial at code 0.
     - a chip simulation sees the wrong trip
     - Fixed. IB comes from the pin current through a smooth floor, the reference-good leg holds the flag, and the polynomial is fitted at codes 0 and 3 and interpolated in 1/(1 + m) for codes 1 and 2 (README, Model; F53 to F56).
     - model bench: trip match at code 0 and at iref 3 uA and 5 uA, own row model_trip_match_code0_iref
   * - D6
     - Trip sigma over the stretch row at slow_cold, 1.621 %.
     - stretch row missed
     - Still open, and worse. No area went to the I3d family, because the larger error-node capacitors leave the bandwidth close to the 8 MHz target at the hot corners. The third revision raised the sigma by about a quarter at every corner (1.815 % at typ and 1.995 % at slow_cold in the last whole run with the core drawn). With every cell drawn and extracted (CI run of commit 28d3d46) it reads 1.777 %, 1.951 %, 1.522 % and 1.507 % at typ, slow_cold, fast_hot and fast_hot_low, and the code-0 sigma 1.915 %, 2.095 %, 1.686 % and 1.656 %. The one-cell runs on the schematic put the rise in the buffer and the squarer pair, whose measured sigma now lies about 20 % above lines that do not carry the new devices (doc/error_budget.rst, One cell at a time). The row prints as it falls.
     - trip_sigma row; make attribution
   * - D7
     - The transistors' THD was not measured by any bench, and reads 0.48 % at typ and 3.2 % at 1 MHz.
     - none by the rows
     - Fixed. The thd bench measures it on transistors at every corner (own row thd_transistors, at most 1 %), and make thd_curve gives THD against frequency at typ (doc/thd_curve.rst).
     - thd bench, thd_transistors row
   * - D8
     - One file reads every report for the datasheet, and the command benches sit in tools/.
     - hard to change
     - Fixed. The datasheet is written by one file a section on shared readers, each section with its own tests, and the loop, margin and model benches and the attribution runs live in benches/.
     - the datasheet's tcltest suites
   * - W1
     - No bias move gives both class-AB followers 150 mV.
     - would block current_source_margin
     - Followed with a change of the shift. A source follower shifts by a whole VGS (0.8 V to 0.9 V cold), more than a unit at its least current can give, so the shift is a resistor drop that a follower's VGS offsets, large cold and near zero hot (doc/headroom.rst). Each low-voltage diode is a loop of the loop bench.
     - margin bench; loop bench (buffer loops at least 50 degrees)
   * - W2
     - The I3d cascode has no fixed-gate window.
     - would block current_source_margin or function_typical
     - Followed. The replica sets XPIC's gate, and the copies' cascodes XCP and XCPq follow the same gate so that XP1 and XP2 see XPI's VSD.
     - margin bench; sweep at every code and corner
   * - W3
     - Sigma area and the bandwidth target collide.
     - costs bandwidth
     - Followed in order. The doublet turned out to be the bench's (D3), the 50 degrees came from the capacitors while the nets stay as drawn, and no area went to sigma.
     - bandwidth and trip_sigma rows in one run
   * - W4
     - The 1.2 V domain can leave the trip unsafe at power-up.
     - a missed or false trip
     - Not in this revision, which has no second supply. It goes with the level shifters and the logic.
     - none yet
   * - W5
     - A model that divides by the iref current fails with the pin open.
     - the model bench aborts
     - Fixed. The floor on IB and the saturation of the inputs past 2 FS keep the model finite with the pin open.
     - model bench: the model with the pin open at zero and at full-scale inputs, and at iref 3 uA and 5 uA
