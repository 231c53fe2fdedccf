* vinpowertrip trip: rising and falling crossings from DC sweeps of Ix, Iy at full scale
.include ../cells/vinpowertrip.spice
.include dc_sources.inc
.include fixture.inc
* Near each crossing the comparator sits at the fold of its hysteresis loop,
* where Newton needs more than the default 50 iterations a sweep point;
* with the default, ngspice fell back to its transient operating point.
* KLU solves the extracted core's matrix about a fifth faster than ngspice's
* default solver, with the same crossings.
.options method=gear reltol=1e-4 itl1=500 itl2=200 klu
.param fs = {(1 + code) * 10u}
iyfs 0 iy {fs}

* Each direction is one sweep of a step counter, which a bench source maps
* to Ix: 0.5 % steps away from the crossings and 0.1 % steps near them.
* Steps of 0.05 % doubled the CPU time of the mismatch runs with the core
* extracted, for a quantisation far below the trip sigma. The sweeps end
* past the crossings, because the overload bench covers the product up to
* twice full scale.
* Every new sweep starts from a fresh operating point, which at slow_cold
* sometimes comes back from ngspice's transient fallback with the comparator
* unsettled, so each sweep holds its first input for five settling steps,
* which the measurement skips.
vstep step 0 0
venf enf 0 1
bforward 0 fwd i = {fs} * v(enf) * pwl(v(step), 5, 0, 65, 0.3, 465, 0.7)
vforward fwd ix 0
venr enr 0 0
breverse 0 rev i = {fs} * v(enr) * pwl(v(step), 5, 1.0, 85, 0.6, 485, 0.2)
vreverse rev ix 0

.control
* forward: coarse, then fine through the rising crossing
dc vstep 0 465 1
wrdata trip_forward.txt i(vforward) v(flag)

* reverse: starts above the rising crossing, so the flag starts high
alter venf dc = 0
alter venr dc = 1
dc vstep 0 485 1
wrdata trip_reverse.txt i(vreverse) v(flag)
.endc
.end
