* vinpowertrip power-up: state after a supply ramp against the DC operating point, inputs at zero and at the plane corners
.include ../cells/vinpowertrip.spice
.include fixture.inc
.param strap_rise = 10u
.param fs = {(1 + code) * 10u}
.param sx = 0
.param sy = 0

* supply, straps and inputs ramp over 10 us; the DC values serve the op
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iix 0 ix dc {sx * fs} pwl(0 0 10u {sx * fs})
iiy 0 iy dc {sy * fs} pwl(0 0 10u {sy * fs})
* A 10 Gohm shunt on every node, because with 1 Tohm the ramp at (-FS, -FS)
* stopped at 7.4 us with a timestep too small on iref at typ and slow_cold_fast_cap.
.options method=gear reltol=1e-4 itl1=500 itl2=200 rshunt=1e10
.save v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed) v(ncode)

.control
set wr_singlescale

* Each case takes its DC state from zero input in quarter steps of one
* input at a time, because a cold operating point at a plane corner needed
* ngspice's transient fallback at slow_cold and came back unsettled. The
* ramp then starts from zero supply.

alterparam sx = 0
alterparam sy = 0
reset
alter iix dc = 0
alter iiy dc = 0
op
let quarter = (1 + v(ncode)) * 10u / 4
let step1 = 1 * quarter
set step1 = "$&step1"
let step2 = 2 * quarter
set step2 = "$&step2"
let step3 = 3 * quarter
set step3 = "$&step3"
let step4 = 4 * quarter
set step4 = "$&step4"
wrdata powerup_dc_zero.txt v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed)
tran 100n 30u
wrdata powerup_tran_zero.txt v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed)

alterparam sx = 1
alterparam sy = 1
reset
alter iix dc = 0
alter iiy dc = 0
op
alter iix dc = $step1
op
alter iix dc = $step2
op
alter iix dc = $step3
op
alter iix dc = $step4
op
alter iiy dc = $step1
op
alter iiy dc = $step2
op
alter iiy dc = $step3
op
alter iiy dc = $step4
op
wrdata powerup_dc_pp.txt v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed)
tran 100n 30u
wrdata powerup_tran_pp.txt v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed)

alterparam sx = 1
alterparam sy = -1
reset
alter iix dc = 0
alter iiy dc = 0
op
alter iix dc = $step1
op
alter iix dc = $step2
op
alter iix dc = $step3
op
alter iix dc = $step4
op
alter iiy dc = -$step1
op
alter iiy dc = -$step2
op
alter iiy dc = -$step3
op
alter iiy dc = -$step4
op
wrdata powerup_dc_pm.txt v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed)
tran 100n 30u
wrdata powerup_tran_pm.txt v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed)

alterparam sx = -1
alterparam sy = 1
reset
alter iix dc = 0
alter iiy dc = 0
op
alter iix dc = -$step1
op
alter iix dc = -$step2
op
alter iix dc = -$step3
op
alter iix dc = -$step4
op
alter iiy dc = $step1
op
alter iiy dc = $step2
op
alter iiy dc = $step3
op
alter iiy dc = $step4
op
wrdata powerup_dc_mp.txt v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed)
tran 100n 30u
wrdata powerup_tran_mp.txt v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed)

alterparam sx = -1
alterparam sy = -1
reset
alter iix dc = 0
alter iiy dc = 0
op
alter iix dc = -$step1
op
alter iix dc = -$step2
op
alter iix dc = -$step3
op
alter iix dc = -$step4
op
alter iiy dc = -$step1
op
alter iiy dc = -$step2
op
alter iiy dc = -$step3
op
alter iiy dc = -$step4
op
wrdata powerup_dc_mm.txt v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed)
tran 100n 30u
wrdata powerup_tran_mm.txt v(flag) v(xdut.xsq.s1) v(xdut.xsq.s2s) v(xdut.xsq.s2d) v(xdut.es) v(xdut.ed)

.endc
.end
