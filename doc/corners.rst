Corners and crossings
=====================

The lock corners are typ (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C), fast_hot (ff, 3.6 V, 125 C), fast_hot_low (ff, 2.7 V, 125 C) and slow_cold_fast_cap (ss transistors, 2.7 V, -40 C, with the MIM capacitors at their bcs corner). ``signoff run signoff/vinpowertrip.toml`` runs every row there, except the mismatch rows, which run at the first four, and the rows that name their own corner (README, Results). ``make corners`` runs the same benches outside the sign-off, one run folder per bench, corner and code under build/corners, and writes build/corners/table.md.

Whole run with the core drawn
-----------------------------

The last whole sign-off with only the squarer pair and the subtractor drawn (``make signoff`` on the circuit of the third revision, with the loop and power-up decks' node shunt of Design failures, F90) took 44.5 min of wall time and 247 min of CPU on this 8-core machine, beside three layout jobs. The bias, buffer and comparator were simulated from their schematics there. Its figures, at code 3 unless the row says otherwise:

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - slow_cold
     - fast_hot
     - fast_hot_low
     - slow_cold_fast_cap
   * - trip_point, mean ± 3 sigma of 30 samples (%)
     - 44.59 to 55.48
     - 43.33 to 55.30
     - 44.09 to 53.38
     - 43.69 to 52.96
     - not run
   * - trip_point_code0 (%)
     - 44.65 to 57.57
     - 43.11 to 57.18
     - 42.46 to 54.01
     - 42.09 to 53.42
     - not run
   * - trip_sigma, code 3 / code 0 (%)
     - 1.815 / 2.154
     - 1.995 / 2.346
     - 1.549 / 1.926
     - 1.544 / 1.887
     - not run
   * - trip_delay (ns)
     - 196.6
     - 158.7
     - 234.1
     - 195.7
     - 154.2
   * - hysteresis (%)
     - 4.9
     - 4.8
     - 5.0
     - 5.0
     - 4.8
   * - supply_shift (%)
     - 0.6
     - 0.7
     - 0.4
     - 0.4
     - 0.7
   * - bandwidth, least of the corner and -40 C, 3.6 V (MHz)
     - 11.07
     - 12.24
     - 9.068
     - 9.068
     - 13.56
   * - function_corners, worst code (%)
     - 2.172
     - 2.578
     - 3.907
     - 4.151
     - 2.578
   * - loop_stability (deg)
     - 52.66
     - 52.25
     - 54.27 at the corner, none at -40 C, 3.6 V
     - 54.68 at the corner, none at -40 C, 3.6 V
     - 52.13
   * - current_source_margin, code 0 / 3 (mV)
     -
     - 178.7 / 178.7
     -
     -
     -
   * - thd_transistors / thd of the model (%)
     - 0.477 / 0.373
     - 0.407 / 0.267
     - 0.799 / 0.797
     - 0.780 / 0.759
     - 0.386 / 0.267
   * - overload, powerup, reference (wrong points or cases)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0

The quiescent current at typ is 267.6 uA, and function_typical reads 2.172 % (code 3). Every row keeps its limit except loop_stability at the two fast corners, where the bench found no operating point for the buffer's broken loops at (+FS, +FS) and (-FS, -FS) at -40 C, 3.6 V, and trip_sigma, a stretch row, which is missed at every corner. The loop bench now runs such points again with other node shunts and rejects a point whose flag is on the wrong side or whose loop is dead (Design failures, F90). The figures at every corner with every cell drawn are in README, Results.

Against the whole run of the second revision (core extracted, four corners), the trip delay rose by 40 % to 60 %, because the error-node capacitors grew to 120.2 um square to damp the s2 loops, and the trip sigma rose by about a quarter at every corner (Error budget, One cell at a time).

Schematic and extracted, loop and bandwidth
-------------------------------------------

The loop bench reads the least phase margin over the two s2 loops and the four buffer loops at the nine plane points, and the bandwidth bench the least bandwidth of a step response, each at the corner and at -40 C, 3.6 V in the corner's process. On the schematic (``signoff sim signoff/vinpowertrip.toml loop --corner CORNER --at code=3 --samples 0 --schematic -j 1``, and ``bandwidth`` the same way), beside the whole run above with the core extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - loop margin, schematic (deg)
     - loop margin, core extracted (deg)
     - bandwidth, schematic, corner / -40 C, 3.6 V (MHz)
     - bandwidth, core extracted, corner / -40 C, 3.6 V (MHz)
     - worst droop below 1 MHz, core extracted (%)
   * - typ
     - 52.57 (x buffer, PMOS side, (-FS, 0))
     - 52.66 (the same loop)
     - 12.1 / 14.35
     - 11.07 / 12.94
     - 0.13
   * - slow_cold
     - 52.18 (the same loop)
     - 52.25 (the same loop)
     - 13.46 / 13.59
     - 12.24 / 12.25
     - 0.31
   * - fast_hot
     - 54.17 / 51.21 at -40 C, 3.6 V (the same loop)
     - 54.27 / none
     - 9.81 / 15.07
     - 9.07 / 13.62
     - 0.02
   * - fast_hot_low
     - 54.84 / 51.21 at -40 C, 3.6 V
     - 54.68 / none
     - 9.78 / 15.07
     - 9.07 / 13.62
     - 0.02
   * - slow_cold_fast_cap
     - 52.18
     - 52.13 (sum loop, (+FS, +FS))
     - 15.0 / 15.1
     - 13.56 / 13.59
     - 0

With the error-node capacitors at 120.2 um square the s2 loops no longer set the least margin on the schematic or with the core extracted, except at slow_cold_fast_cap, and the x buffer's PMOS-side loop at (-FS, 0) sets it at about 52 degrees. Drawing the core now moves the least margin by less than a degree, where it cost the s2 loops 6 to 11 degrees before (Design failures, F57).

The low-frequency doublet
-------------------------

The second revision's bandwidth bench read a 4.6 % droop from 100 kHz to 1 MHz at ff, -40 C, 3.6 V, which looked like a pole-zero doublet near 0.3 MHz. It was no doublet of the circuit. The ac analysis had linearised an unstable equilibrium of the sum loop, in which M3 is nearly off and pmon carries 2.6 times the full-scale product, and the droop was that state's right-half-plane pole and zero (Design failures, F59). Newton reaches such states at a few points of the plane (F60). The bandwidth bench now takes the response from a transient step after a supply ramp, which leaves any such state before the step, and the droop below 1 MHz is at most 0.31 % at every corner and at -40 C, 3.6 V in the table above, against the 1 % target. With every cell drawn and extracted (the CI run of commit e35cf12, on the circuit of commit 28d3d46; the datasheet, Bandwidth and loop stability) the droop is at most 0.70 %, at slow_cold's process at -40 C, 3.6 V, and 0.52 % at typ.

Crossings
---------

The crossings that the specification's ranges allow are corners of ``signoff/crossings.toml``, which includes the block's configuration and which CI never reads. Each block's shortest benches were run once at each of them on the schematic of the second revision, with ``signoff sim signoff/crossings.toml BENCH --corner CORNER --at code=N --samples 0`` (code 3 unless noted):

.. list-table::
   :header-rows: 1

   * - Crossing
     - product error, code 0 / 3 (%)
     - trip / hysteresis (%)
     - loop margin (deg)
     - delay (ns)
     - bandwidth (MHz)
     - overload wrong points
   * - slow_hot (ss, 2.7 V, 125 C)
     - 3.42 / 3.09
     - 49.32 / 4.95
     - 62.2
     - 125
     - 9.76
     - 0
   * - fast_cold (ff, 3.6 V, -40 C)
     - 3.29 / 2.58
     - 50.67 / 4.80
     - no margin read (schematic), see below
     - 126
     - 16.6
     - 0
   * - slow_cold_high (ss, 3.6 V, -40 C)
     - 3.50 / 2.80
     - 50.27 / 4.85
     - 58.7
     - 130
     - 15.3
     - 0
   * - slow_cold_fast_cap (ss transistors, bcs MIM, 2.7 V, -40 C)
     - 2.74 / 2.14
     - 49.57 / 4.80
     - 54.9
     - 97
     - 15.9
     - 0
   * - fast_hot_slow_cap (ff transistors, wcs MIM, 3.6 V, 125 C)
     - 3.37 / 2.97
     - 49.17 / 5.05
     - 61.4
     - 159
     - 10.7
     - 0
   * - fast_hot_low_slow_cap (ff transistors, wcs MIM, 2.7 V, 125 C)
     - 3.47 / 3.31
     - 48.73 / 4.95
     - 61.2
     - 130
     - 10.4
     - 0
   * - slow_fast (sf)
     - 1.72 / 1.67
     - 50.12 / 4.90
     - 58.3
     - 127
     - 13.7
     - 0
   * - fast_slow (fs)
     - 1.62 / 1.46
     - 50.33 / 4.90
     - 58.4
     - 131
     - 13.9
     - 0

Every figure keeps its limit. slow_cold_fast_cap has since become a lock corner and left signoff/crossings.toml. Most of these runs were made before the bench fixes of Design failures, F27 and F28. The trip at fast_cold first failed to find its operating point and the loop bench at slow_cold_high found the comparator in the wrong state at its test point; both were rerun after those fixes and are given above.

On the schematic, the loop bench at fast_cold read a return ratio of 7e-5 at 1 kHz for the sum loop at (-FS, -FS), so no margin could be read there, while the sweep, overload and power-up benches passed at that point. With the core extracted the same bench reads every point at fast_cold, so we did not find the cause on the schematic.

Extracted core at the crossings
-------------------------------

The drawn core moved the loop margins most, so the loop bench was run again at four crossings with the core extracted (``signoff sim signoff/crossings.toml loop --corner CORNER --at code=3 --samples 0``). The least margin is always the sum loop at (+FS, +FS):

.. list-table::
   :header-rows: 1

   * - Crossing
     - least loop margin (deg)
   * - fast_cold (ff, 3.6 V, -40 C)
     - 45.83 (the point at (-FS, -FS) reads 65.1)
   * - slow_cold_high (ss, 3.6 V, -40 C)
     - 47.96
   * - slow_hot (ss, 2.7 V, 125 C)
     - 56.73
   * - fast_hot_low_slow_cap (ff transistors, wcs MIM, 2.7 V, 125 C)
     - 55.54

The cold crossings keep the least margin, just above the 45 degrees of the row.
