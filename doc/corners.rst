Corners and crossings
=====================

The lock corners are typ (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C), fast_hot (ff, 3.6 V, 125 C) and fast_hot_low (ff, 2.7 V, 125 C), and ``signoff run signoff/vinpowertrip.toml`` runs every row there (README, Results). ``make corners`` runs the same benches at those corners outside the sign-off, one run folder per bench, corner and code under build/corners, and writes build/corners/table.md.

Whole run at the lock corners
-----------------------------

``make corners JOBS=4`` was run once with the drawn core extracted and the reference-good leg in, on the circuit of this revision. It took 43.5 min of wall time and 167 min of CPU on this 8-core machine, beside other work. The trip sweeps of that run still went on to twice full scale. The power-up bench read one mismatched case at slow_cold (Design failures, F42), and its four runs were made again after the fix (``make build/corners/powerup-CORNER-3.txt``). The table, as ``tools/corners_table.tcl`` wrote it, gives each figure at the corner and code of its run, so the margin row also shows the corners where the specification does not judge it:

.. list-table::
   :header-rows: 1

   * - Row
     - Code
     - typ
     - slow_cold
     - fast_hot
     - fast_hot_low
   * - trip_point, mean ± 3 sigma of 30 samples (%)
     - 3
     - 45.82 to 54.61
     - 44.71 to 54.44
     - 45.48 to 52.83
     - 45.09 to 52.35
   * - trip_point_code0, mean ± 3 sigma of 30 samples (%)
     - 0
     - 45.15 to 56.97
     - 43.92 to 56.58
     - 44.16 to 54.34
     - 43.79 to 53.65
   * - trip_sigma (%)
     - 3
     - 1.466
     - 1.621
     - 1.225
     - 1.208
   * - trip_delay (ns)
     - 3
     - 139.3
     - 108.9
     - 164.7
     - 131.9
   * - hysteresis (%)
     - 3
     - 4.9
     - 4.8
     - 5.1
     - 4.9
   * - supply_shift (%)
     - 3
     - 0.65
     - 0.7
     - 0.45
     - 0.45
   * - bandwidth (MHz)
     - 3
     - 12.97
     - 13.84
     - 10.95
     - 10.78
   * - product error, worst code (%)
     - 0 to 3
     - 1.656
     - 2.656
     - 3.44
     - 3.537
   * - loop_stability (deg)
     - 3
     - 48.93
     - 47.94
     - 51.91
     - 51.66
   * - current_source_margin (mV)
     - 0 / 3
     - -198.4 / -199.1
     - -36.8 / -37.3
     - -450.6 / -455.9
     - -454 / -458.6
   * - overload (points)
     - 0 and 3
     - 0
     - 0
     - 0
     - 0
   * - powerup (cases)
     - 3
     - 0
     - 0
     - 0
     - 0
   * - reference (cases)
     - 3
     - 0
     - 0
     - 0
     - 0

Every row meets its limit except current_source_margin, which the specification sets at slow_cold only and which is open (signoff/pending), and trip_sigma, a stretch row missed at slow_cold. The margin figures at the other corners are larger misses, because the same cascodes run out of room at higher supply or temperature there, but no row judges them.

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

Every figure keeps its limit. Most of these runs were made before the bench fixes of Design failures, F27 and F28. The trip at fast_cold first failed to find its operating point and the loop bench at slow_cold_high found the comparator in the wrong state at its test point; both were rerun after those fixes and are given above.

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
