* vinpowertrip bandwidth: small signal on Ix at zero, Iy at full scale, read at pmon
.include ../cells/vinpowertrip.spice
.include fixture_ac.inc
.options method=gear reltol=1e-4

.control
ac dec 40 10k 1g
let gain = mag(i(vpmon))
wrdata bandwidth.txt gain
.endc
.end
