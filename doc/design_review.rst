Design review
=============

The plan was reviewed before design work, and a second reading of the plan added two cases (S1, S2). This table keeps each finding with the run that covers it in this first circuit. Runs are on the schematic with estimated wire loads unless noted.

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
     - Trip and hysteresis come from DC sweeps with 0.05 % steps near the crossings.
     - trip bench at typ against two transient ramps (Review runs)
   * - R6
     - The error budget left out common terms and used one device's sigma for a mirror.
     - costs margin
     - The budget script computes every line from drawn areas and gm/I at slow_cold, with pairs where a ratio is involved.
     - make budget; trip_point mismatch runs in signoff
   * - R7
     - The model centred its hysteresis on the limit.
     - blocks model_trip_match
     - Not built yet. The model must add Ihys (1 + s)/2, only in the high state.
     - model bench, listed in signoff/pending
   * - R8
     - With iref open the flag is undefined under overload.
     - missed trip in the field
     - Not built yet. The reference-good leg comes with the corner work.
     - listed in signoff/pending
   * - S1
     - A reference-good leg with its own small current, set to trip at 5 uA at typ, reads a good 10 uA iref as missing at ff, -40 C, 3.6 V, because its own current rises with mobility and supply. The flag would then stay high on a healthy chip.
     - blocks the reference-good leg
     - Not built yet. The leg's nominal threshold must sit near 1.5 uA, and its bench must show the flag low with good iref and zero inputs at ff, -40 C, 3.6 V, and high with iref open at ss, 125 C, 2.7 V.
     - listed in signoff/pending
   * - S2
     - The class-AB bias stack has no spare voltage at 2.7 V, -40 C, ss, and body effect on its NMOS diode and follower (sources near 1.35 V) adds about 0.2 V, leaving the current sources short of 150 mV margin.
     - margin row not measured
     - The class-AB NMOS diode and follower have their bulk tied to their source, which needs an isolated p-well in layout. The stack's mid point is held at vdd/2 by a PMOS divider, so both sources see about vdd/2 minus one VGS. The slow_cold margin check of every current source is not built yet.
     - listed in signoff/pending
