* vinpowertrip code change: code 3 stepping to code 1 at Ix = 8 uA, Iy = 20 uA, flag and pmon
.include ../cells/vinpowertrip.spice
.include fixture.inc
.param strap_rise = 10n

* steady supply and inputs; the run starts from the operating point at code 3
vdd vdd 0 {vdd}
iix 0 ix 8u
iiy 0 iy 20u
.options method=gear reltol=1e-4
.save v(vdd) v(flag) i(vpmon) v(code1) v(code0)

.control
set wr_singlescale
op
let vddv = v(vdd)

* Code 3 to 1 moves code1 alone, with a 10 ns edge at 1 us. The fixture's
* straps are redrawn here, so the run starts at code 3 whatever code the
* command line gives.
alter @vc1[pwl] = [ 0 $&vddv 1u $&vddv 1.01u 0 ]
alter @vc0[pwl] = [ 0 $&vddv ]
tran 1n 3u
wrdata code_change.txt v(flag) i(vpmon) v(code1) v(code0)
.endc
.end
