* vinpowertrip supply: rising crossing at 2.7 V and at 3.6 V, Iy at full scale
.include ../cells/vinpowertrip.spice
.include dc_sources.inc
.include fixture.inc
.options method=gear reltol=1e-4 itl1=500 itl2=200
.param fs = {(1 + code) * 10u}

* one sweep of a step counter from zero input, 0.05 % steps from 30 % to 70 %,
* with five settling steps at its start, as in the trip bench
vstep step 0 0
bforward 0 fwd i = {fs} * pwl(v(step), 5, 0, 65, 0.3, 865, 0.7)
vforward fwd ix 0

.control
alterparam vdd = 2.7
reset
op
let fsv = (1 + v(ncode)) * 10u
set fsv = "$&fsv"
alter iiy dc = $fsv
dc vstep 0 865 1
wrdata trip_low.txt i(vforward) v(flag)

alterparam vdd = 3.6
reset
alter iiy dc = $fsv
dc vstep 0 865 1
wrdata trip_high.txt i(vforward) v(flag)
.endc
.end
