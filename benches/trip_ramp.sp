* vinpowertrip trip by a slow transient ramp of Ix, for comparison with the DC sweep
.include ../cells/vinpowertrip.spice
.include fixture.inc
.param strap_rise = 10u

* supply and straps ramp over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
.options method=gear reltol=1e-4
.param fs = {(1 + code) * 10u}
.param ramp_us = 100

* Ix ramps from 30 % to 70 % of full scale after the supply has settled
iix 0 ix pwl(0 0 10u {0.3 * fs} 15u {0.3 * fs} {15u + ramp_us * 1u} {0.7 * fs})
iiy 0 iy pwl(0 0 10u {fs})
vramp rampref 0 {ramp_us}
.save v(flag) v(pmh) v(rampref)

.control
op
let rampv = v(rampref)
set rampv = "$&rampv"
let tstop = 15u + rampv * 1u
set tstop = "$&tstop"
tran 20n $tstop
meas tran tflag when v(flag) = v(pmh) rise = 1 from = 15u
let trip_ramp_pct = 30 + 40 * (tflag - 15u) / ($rampv * 1u)
echo "trip_ramp_pct = $&trip_ramp_pct"
.endc
.end
