* vinpowertrip quiescent: supply current with both inputs at zero after a supply ramp
.include ../cells/vinpowertrip.spice
.include fixture.inc
.param strap_rise = 10u

* supply and straps ramp over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
.options method=gear reltol=1e-4

iix 0 ix 0
iiy 0 iy 0
.save i(vdd) v(flag) v(pmh)

.control
tran 10n 20u
meas tran idd avg i(vdd) from = 15u to = 20u
meas tran flag_end find v(flag) at = 20u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
echo "flag_idle_v = $&flag_end"
.endc
.end
