* vinpowertrip sweep: four-quadrant product against pmon
.include ../cells/vinpowertrip.spice
.include dc_sources.inc
.include fixture.inc
.options method=gear reltol=1e-4 itl1=500 itl2=200

.control
op
let fs = (1 + v(ncode)) * 10u
let step = fs / 4
set fs = "$&fs"
set step = "$&step"

* Ix is the inner sweep, Iy the outer, nine points each
dc iix -$fs $fs $step iiy -$fs $fs $step
wrdata sweep.txt i(vpmon)
.endc
.end
