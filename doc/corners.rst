Corners and crossings
=====================

The lock corners are typ (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C), fast_hot (ff, 3.6 V, 125 C) and fast_hot_low (ff, 2.7 V, 125 C), and ``signoff run signoff/vinpowertrip.toml`` runs every row there (README, Results). ``make corners`` runs the same benches at those corners outside the sign-off and writes build/corners/table.md; it has been run at slow_cold only (``make corners CORNERS=slow_cold JOBS=2``, 9 min 25 s).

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
     - not measured, see below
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

Every figure keeps its limit. Most of these runs were made before the bench fixes of Design failures, F27 and F28. The trip at fast_cold first failed to find its operating point and the loop bench at slow_cold_high found the comparator in the wrong state at its test point; both were rerun after those fixes and are given above.

One case is open. At fast_cold the loop bench reads a return ratio of 7e-5 at 1 kHz for the sum loop at (-FS, -FS), so the loop carries no gain there in the deck with the loop broken, and the bench stops, since a margin cannot be read. The same point passes in the sweep (2.58 %), the overload bench and the power-up bench (the ramp settles on the DC state at (-FS, -FS)) at that crossing. The cause is not found yet, and the case is listed in signoff/pending.
