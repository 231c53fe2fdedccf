* vinpowertrip supply: rising crossing at 2.7 V and at 3.6 V, Iy at full scale
.include ../cells/vinpowertrip.spice
.include dc_sources.inc
.include fixture.inc
.options method=gear reltol=1e-4

.control
alterparam vdd = 2.7
reset
op
let fsv = (1 + v(ncode)) * 10u
let fine = 0.0005 * fsv
let p1 = 0.3 * fsv
let p2 = 0.7 * fsv
set fsv = "$&fsv"
set fine = "$&fine"
set p1 = "$&p1"
set p2 = "$&p2"
alter iiy dc = $fsv
dc iix $p1 $p2 $fine
wrdata trip_low.txt v(flag)

alterparam vdd = 3.6
reset
alter iiy dc = $fsv
dc iix $p1 $p2 $fine
wrdata trip_high.txt v(flag)
.endc
.end
