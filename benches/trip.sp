* vinpowertrip trip: rising and falling crossings from DC sweeps of Ix, Iy at full scale
.include ../cells/vinpowertrip.spice
.include dc_sources.inc
.include fixture.inc
* Near each crossing the comparator sits at the fold of its hysteresis loop,
* where Newton needs more than the default 50 iterations a sweep point;
* with the default, ngspice fell back to its transient operating point.
.options method=gear reltol=1e-4 itl2=200

.control
set appendwrite
op
let fsv = (1 + v(ncode)) * 10u
let coarse = 0.005 * fsv
let fine = 0.0005 * fsv
let p1 = 0.295 * fsv
let p2 = 0.3 * fsv
let p3 = 0.7 * fsv
let p4 = 0.705 * fsv
let p5 = 2 * fsv
let q1 = 1.0 * fsv
let q2 = 0.605 * fsv
let q3 = 0.6 * fsv
let q4 = 0.2 * fsv
set fsv = "$&fsv"
set coarse = "$&coarse"
set fine = "$&fine"
set p1 = "$&p1"
set p2 = "$&p2"
set p3 = "$&p3"
set p4 = "$&p4"
set p5 = "$&p5"
set q1 = "$&q1"
set q2 = "$&q2"
set q3 = "$&q3"
set q4 = "$&q4"
alter iiy dc = $fsv

* forward: coarse, fine near the rising crossing, coarse on to 2 FS for fold-back
dc iix 0 $p1 $coarse
wrdata trip_forward.txt v(flag)
dc iix $p2 $p3 $fine
wrdata trip_forward.txt v(flag)
dc iix $p4 $p5 $coarse
wrdata trip_forward.txt v(flag)

* reverse: each segment starts above the rising crossing, so the flag starts high
dc iix $q1 $q2 -$coarse
wrdata trip_reverse.txt v(flag)
dc iix $q3 $q4 -$fine
wrdata trip_reverse.txt v(flag)
.endc
.end
