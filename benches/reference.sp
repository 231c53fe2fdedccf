* vinpowertrip reference-good leg: flag with a good and an open iref, and the iref at which the leg takes over
.include ../cells/vinpowertrip.spice
.include fixture.inc
.param strap_rise = 10u
.param fs = {(1 + code) * 10u}
.param sx = 0
.param cut = 0
.param held = 0

* iopen takes back cut times the fixture's 10 uA, so a full take-back is an
* open pin with the Norton resistance still in place. The supply's DC value
* is zero for the transients, which ngspice starts from it, and the full
* supply (held = 1) for the DC sweeps.
vdd vdd 0 dc {held * vdd} pwl(0 0 10u {vdd})
iix 0 ix pwl(0 0 10u {sx * fs})
iiy 0 iy pwl(0 0 10u {sx * fs})
iopen iref 0 {cut * 10u}
.options method=gear reltol=1e-4 itl1=500 itl2=200
.save v(vdd) v(flag) v(xdut.xcmp.lowref)

.control
set wr_singlescale

* Three conditions in the corner's process: its own supply and temperature,
* then -40 C at 3.6 V and 125 C at 2.7 V. The supply is changed by
* alterparam and the temperature by option temp after each reset, because
* reset reloads the corner's .temp. The post script checks every case's
* temperature in this log and its supply in its data.
* The transients start with the supply ramp and hold their iref and inputs.
* The leg has one state, so its threshold comes from a DC sweep of the pin
* from 10 uA down to zero.

* corner's own supply and temperature
echo "reference case corner_good"
alterparam held = 0
alterparam cut = 0
alterparam sx = 0
reset
tran 100n 30u 0 200n
wrdata reference_corner_good.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

echo "reference case corner_open"
alterparam cut = 1
alterparam sx = 0
reset
tran 100n 30u 0 200n
wrdata reference_corner_open.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

echo "reference case corner_open_full"
alterparam cut = 1
alterparam sx = 1
reset
tran 100n 30u 0 200n
wrdata reference_corner_open_full.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

echo "reference case corner_sweep"
alterparam held = 1
alterparam cut = 0
alterparam sx = 0
reset
dc iopen 0 10u 20n
wrdata reference_corner_sweep.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

* -40 C, 3.6 V
echo "reference case cold_high_good"
alterparam vdd = 3.6
alterparam held = 0
alterparam cut = 0
alterparam sx = 0
reset
option temp = -40
tran 100n 30u 0 200n
wrdata reference_cold_high_good.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

echo "reference case cold_high_open"
alterparam cut = 1
alterparam sx = 0
reset
option temp = -40
tran 100n 30u 0 200n
wrdata reference_cold_high_open.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

echo "reference case cold_high_open_full"
alterparam cut = 1
alterparam sx = 1
reset
option temp = -40
tran 100n 30u 0 200n
wrdata reference_cold_high_open_full.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

echo "reference case cold_high_sweep"
alterparam held = 1
alterparam cut = 0
alterparam sx = 0
reset
option temp = -40
dc iopen 0 10u 20n
wrdata reference_cold_high_sweep.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

* 125 C, 2.7 V
echo "reference case hot_low_good"
alterparam vdd = 2.7
alterparam held = 0
alterparam cut = 0
alterparam sx = 0
reset
option temp = 125
tran 100n 30u 0 200n
wrdata reference_hot_low_good.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

echo "reference case hot_low_open"
alterparam cut = 1
alterparam sx = 0
reset
option temp = 125
tran 100n 30u 0 200n
wrdata reference_hot_low_open.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

echo "reference case hot_low_open_full"
alterparam cut = 1
alterparam sx = 1
reset
option temp = 125
tran 100n 30u 0 200n
wrdata reference_hot_low_open_full.txt v(vdd) v(flag) v(xdut.xcmp.lowref)

echo "reference case hot_low_sweep"
alterparam held = 1
alterparam cut = 0
alterparam sx = 0
reset
option temp = 125
dc iopen 0 10u 20n
wrdata reference_hot_low_sweep.txt v(vdd) v(flag) v(xdut.xcmp.lowref)
.endc
.end
