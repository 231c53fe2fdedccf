* vinpowertrip bandwidth: small signal on Ix at zero, Iy at full scale, read at pmon
.include ../cells/vinpowertrip.spice
.include fixture.inc
.param strap_rise = 10n

* Iy at full scale, a small signal on Ix at zero
vdd vdd 0 {vdd}
iix 0 ix dc 0 ac 1u
iiy 0 iy {(1 + code) * 10u}
.options method=gear reltol=1e-4

.control
ac dec 40 10k 1g
let gain = mag(i(vpmon))
wrdata bandwidth.txt gain
.endc
.end
