* vinpowertrip squarer operating point: s1 feed drop and saturation margins over the input plane
.include ../cells/vinpowertrip.spice
.include dc_sources.inc
.include fixture.inc
.options method=gear reltol=1e-4

.control
* nine plane points, then the trip point (FS/2, FS); a point whose op
* failed leaves no plot, so it is not counted in points
set xs = ( -1 0 1 -1 0 1 -1 0 1 0.5 )
set ys = ( -1 -1 -1 0 0 0 1 1 1 1 )
op
let fs = (1 + v(ncode)) * 10u
set fsv = "$&fs"
set dmin = 10
set dmax = 0
set points = 0
set n1 = 10
set n2s = 10
set n2d = 10
set c3s = 10
set c3d = 10
set ln = 10
set f2s = 10
set f2d = 10
set li = 10
set f1 = 10
set m3s = 10
set m3d = 10
set m4s = 10
set m4d = 10

foreach i 1 2 3 4 5 6 7 8 9 10
  let ixv = $xs[$i] * $fsv
  let iyv = $ys[$i] * $fsv
  alter iix dc = $&ixv
  alter iiy dc = $&iyv
  op
  let count = $points + 1 + 0 * v(vdd)
  set points = "$&count"
  let d = v(vdd) - v(xdut.xsq.s1)
  if d < $dmin
    set dmin = "$&d"
  end
  if d > $dmax
    set dmax = "$&d"
  end
  let mg = abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[vdss])
  if mg < $n1
    set n1 = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[vdss])
  if mg < $n2s
    set n2s = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[vdss])
  if mg < $n2d
    set n2d = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xc3s.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xc3s.nsg13_hv_nmos[vdss])
  if mg < $c3s
    set c3s = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xc3d.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xc3d.nsg13_hv_nmos[vdss])
  if mg < $c3d
    set c3d = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xln.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xln.nsg13_hv_nmos[vdss])
  if mg < $ln
    set ln = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xf2s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf2s.nsg13_hv_pmos[vdss])
  if mg < $f2s
    set f2s = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xf2d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf2d.nsg13_hv_pmos[vdss])
  if mg < $f2d
    set f2d = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xli.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xli.nsg13_hv_pmos[vdss])
  if mg < $li
    set li = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xf1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf1.nsg13_hv_pmos[vdss])
  if mg < $f1
    set f1 = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[vdss])
  if mg < $m3s
    set m3s = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[vdss])
  if mg < $m3d
    set m3d = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[vdss])
  if mg < $m4s
    set m4s = "$&mg"
  end
  let mg = abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[vdss])
  if mg < $m4d
    set m4d = "$&mg"
  end
  destroy all
end

* margins in mV, the drop in V
echo "points = $points"
echo "d_min_v = $dmin"
echo "d_max_v = $dmax"
set least = 10
let mv = $n1 * 1000
echo "sat_n1_mv = $&mv"
if $n1 < $least
  set least = $n1
end
let mv = $n2s * 1000
echo "sat_n2s_mv = $&mv"
if $n2s < $least
  set least = $n2s
end
let mv = $n2d * 1000
echo "sat_n2d_mv = $&mv"
if $n2d < $least
  set least = $n2d
end
let mv = $c3s * 1000
echo "sat_c3s_mv = $&mv"
if $c3s < $least
  set least = $c3s
end
let mv = $c3d * 1000
echo "sat_c3d_mv = $&mv"
if $c3d < $least
  set least = $c3d
end
let mv = $ln * 1000
echo "sat_ln_mv = $&mv"
if $ln < $least
  set least = $ln
end
let mv = $f2s * 1000
echo "sat_f2s_mv = $&mv"
if $f2s < $least
  set least = $f2s
end
let mv = $f2d * 1000
echo "sat_f2d_mv = $&mv"
if $f2d < $least
  set least = $f2d
end
let mv = $li * 1000
echo "sat_li_mv = $&mv"
if $li < $least
  set least = $li
end
let mv = $f1 * 1000
echo "sat_f1_mv = $&mv"
if $f1 < $least
  set least = $f1
end
let mv = $m3s * 1000
echo "sat_m3s_mv = $&mv"
if $m3s < $least
  set least = $m3s
end
let mv = $m3d * 1000
echo "sat_m3d_mv = $&mv"
if $m3d < $least
  set least = $m3d
end
let mv = $m4s * 1000
echo "sat_m4s_mv = $&mv"
if $m4s < $least
  set least = $m4s
end
let mv = $m4d * 1000
echo "sat_m4d_mv = $&mv"
if $m4d < $least
  set least = $m4d
end
let mv = $least * 1000
echo "min_margin_mv = $&mv"
.endc
.end
