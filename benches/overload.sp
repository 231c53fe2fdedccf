* vinpowertrip overload: flag from the trip region out to twice full scale, and over negative products
.include ../cells/vinpowertrip.spice
.include dc_sources.inc
.include fixture.inc
.options method=gear reltol=1e-4 itl1=500 itl2=200

.control
op
let fsv = (1 + v(ncode)) * 10u
let step = 0.05 * fsv
let quarter = 0.25 * fsv
let near = 0.6 * fsv
let far = 2 * fsv
let mfsv = -fsv
let mnear = -near
let mfar = -far
set fsv = "$&fsv"
set step = "$&step"
set quarter = "$&quarter"
set near = "$&near"
set far = "$&far"
set mfsv = "$&mfsv"
set mnear = "$&mnear"
set mfar = "$&mfar"

* positive product, both inputs positive
alter iiy dc = $fsv
dc iix $near $far $step
wrdata overload_ix_pp.txt v(flag)
alter iix dc = $fsv
dc iiy $near $far $step
wrdata overload_iy_pp.txt v(flag)

* positive product, both inputs negative
alter iiy dc = $mfsv
dc iix $mnear $mfar -$step
wrdata overload_ix_mm.txt v(flag)
alter iix dc = $mfsv
dc iiy $mnear $mfar -$step
wrdata overload_iy_mm.txt v(flag)

* negative products within full scale, Ix inner and Iy outer, five points each
dc iix $mfsv 0 $quarter iiy 0 $fsv $quarter
wrdata overload_mp.txt v(flag)
dc iix 0 $fsv $quarter iiy $mfsv 0 $quarter
wrdata overload_pm.txt v(flag)
.endc
.end
