* vinpowertrip delay: product step from 30 % to 70 % of full scale after a supply ramp
.include ../cells/vinpowertrip.spice
.include fixture.inc
.param strap_rise = 10u

* supply and straps ramp over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
.options method=gear reltol=1e-4
.param fs = {(1 + code) * 10u}

* Ix steps at 15 us with a 10 ns edge; Iy sits at full scale
iix 0 ix pwl(0 0 10u {0.3 * fs} 15u {0.3 * fs} 15.01u {0.7 * fs})
iiy 0 iy pwl(0 0 10u {fs})
.save v(flag) v(pmh)

.control
tran 5n 17u
meas tran tflag when v(flag) = v(pmh) rise = 1 from = 15u
meas tran flag_before find v(flag) at = 14.9u
let trip_delay_ns = (tflag - 15u) * 1e9
echo "flag_before_step_v = $&flag_before"
echo "trip_delay_ns = $&trip_delay_ns"
.endc
.end
