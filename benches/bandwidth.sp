* vinpowertrip bandwidth: step of Ix from zero after a supply ramp, Iy at full scale, read at pmon
.include ../cells/vinpowertrip.spice
.include fixture.inc
.param strap_rise = 10n
.param fs = {(1 + code) * 10u}

* The response comes from a transient and not from an ac run, because at
* ff, -40 C, 3.6 V the operating point at (0, +FS) fails every stepping and
* ngspice's transient fallback returns an unstable state of the sum loop,
* which an ac run would linearise. The supply ramp settles into the
* block's own state, and the step is 5 % of full scale.
vdd vdd 0 dc 0 pwl(0 0 5u {vdd})
iiy 0 iy dc 0 pwl(0 0 5u {fs})
iix 0 ix dc 0 pwl(0 0 12u 0 12.001u {0.05 * fs})
.options method=gear reltol=1e-4 itl1=500 itl2=200
.save v(vdd) i(vpmon)

.control
set wr_singlescale

* corner's own supply and temperature
echo "bandwidth case corner"
tran 1n 18u 10u 2n
wrdata bandwidth_corner.txt v(vdd) i(vpmon)

* -40 C, 3.6 V in the corner's process; reset reloads the corner's .temp
echo "bandwidth case cold_high"
alterparam vdd = 3.6
reset
option temp = -40
tran 1n 18u 10u 2n
wrdata bandwidth_cold_high.txt v(vdd) i(vpmon)
.endc
.end
