* vinpowertrip model in a chip simulation: the flag on an Ix ramp at typical
* Before the first run, from the project root:
*   make model     (writes build/model/vinpowertrip_CORNER.spice and build/model/vinpowertrip.osdi)
*   ngspice -b model/example.sp

.include ../build/model/vinpowertrip_typ.spice

vdd vdd 0 3.3

* reference and the two sensed currents, each a Norton source with its own
* resistance and capacitance; Iy at full scale, Ix ramped to full scale
iiref 0 iref 10u
rref iref 0 100meg
cref iref 0 1p
iix 0 ix pwl(0 0 1u 0 41u 40u)
rix ix 0 20meg
cix ix 0 1p
iiy 0 iy 40u
riy iy 0 20meg
ciy iy 0 1p

* code 3 strapped high, pmon held at mid supply, flag into one gate
vcode1 code1 0 3.3
vcode0 code0 0 3.3
vpmon pmon 0 1.65
cflag flag 0 25f

xtrip vdd 0 iref ix iy code1 code0 flag pmon vinpowertrip

.control
pre_osdi ../build/model/vinpowertrip.osdi
tran 10n 41u
meas tran trip_time when v(flag) = 1.65 rise = 1
let trip_pct = 100 * (trip_time - 1u) / 40u
echo "trip_pct = $&trip_pct"
.endc
.end
