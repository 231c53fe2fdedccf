* vinpowertrip squarer operating point at the four input corners
.include ../cells/vinpowertrip.spice
.include dc_sources.inc
.include fixture.inc
.options method=gear reltol=1e-4

.control
op
let fs = (1 + v(ncode)) * 10u
set fs = "$&fs"
let mfs = -fs
set mfs = "$&mfs"
alter iix dc = $fs
alter iiy dc = $fs
op
let s1v = v(xdut.xsq.s1)
echo "s1_pp_v = $&s1v"
let mg = abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[vdss])
echo "sat_n1_pp_v = $&mg"
let mg = abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[vdss])
echo "sat_n2s_pp_v = $&mg"
let mg = abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[vdss])
echo "sat_n2d_pp_v = $&mg"
let mg = abs(@n.xdut.xsq.xf2s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf2s.nsg13_hv_pmos[vdss])
echo "sat_f2s_pp_v = $&mg"
let mg = abs(@n.xdut.xsq.xf2d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf2d.nsg13_hv_pmos[vdss])
echo "sat_f2d_pp_v = $&mg"
let mg = abs(@n.xdut.xsq.xf1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf1.nsg13_hv_pmos[vdss])
echo "sat_f1_pp_v = $&mg"
let mg = abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[vdss])
echo "sat_m3s_pp_v = $&mg"
let mg = abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[vdss])
echo "sat_m3d_pp_v = $&mg"
let mg = abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[vdss])
echo "sat_m4s_pp_v = $&mg"
let mg = abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[vdss])
echo "sat_m4d_pp_v = $&mg"
alter iix dc = $fs
alter iiy dc = $mfs
op
let s1v = v(xdut.xsq.s1)
echo "s1_pm_v = $&s1v"
let mg = abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[vdss])
echo "sat_n1_pm_v = $&mg"
let mg = abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[vdss])
echo "sat_n2s_pm_v = $&mg"
let mg = abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[vdss])
echo "sat_n2d_pm_v = $&mg"
let mg = abs(@n.xdut.xsq.xf2s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf2s.nsg13_hv_pmos[vdss])
echo "sat_f2s_pm_v = $&mg"
let mg = abs(@n.xdut.xsq.xf2d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf2d.nsg13_hv_pmos[vdss])
echo "sat_f2d_pm_v = $&mg"
let mg = abs(@n.xdut.xsq.xf1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf1.nsg13_hv_pmos[vdss])
echo "sat_f1_pm_v = $&mg"
let mg = abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[vdss])
echo "sat_m3s_pm_v = $&mg"
let mg = abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[vdss])
echo "sat_m3d_pm_v = $&mg"
let mg = abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[vdss])
echo "sat_m4s_pm_v = $&mg"
let mg = abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[vdss])
echo "sat_m4d_pm_v = $&mg"
alter iix dc = $mfs
alter iiy dc = $fs
op
let s1v = v(xdut.xsq.s1)
echo "s1_mp_v = $&s1v"
let mg = abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[vdss])
echo "sat_n1_mp_v = $&mg"
let mg = abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[vdss])
echo "sat_n2s_mp_v = $&mg"
let mg = abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[vdss])
echo "sat_n2d_mp_v = $&mg"
let mg = abs(@n.xdut.xsq.xf2s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf2s.nsg13_hv_pmos[vdss])
echo "sat_f2s_mp_v = $&mg"
let mg = abs(@n.xdut.xsq.xf2d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf2d.nsg13_hv_pmos[vdss])
echo "sat_f2d_mp_v = $&mg"
let mg = abs(@n.xdut.xsq.xf1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf1.nsg13_hv_pmos[vdss])
echo "sat_f1_mp_v = $&mg"
let mg = abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[vdss])
echo "sat_m3s_mp_v = $&mg"
let mg = abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[vdss])
echo "sat_m3d_mp_v = $&mg"
let mg = abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[vdss])
echo "sat_m4s_mp_v = $&mg"
let mg = abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[vdss])
echo "sat_m4d_mp_v = $&mg"
alter iix dc = $mfs
alter iiy dc = $mfs
op
let s1v = v(xdut.xsq.s1)
echo "s1_mm_v = $&s1v"
let mg = abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[vdss])
echo "sat_n1_mm_v = $&mg"
let mg = abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[vdss])
echo "sat_n2s_mm_v = $&mg"
let mg = abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[vdss])
echo "sat_n2d_mm_v = $&mg"
let mg = abs(@n.xdut.xsq.xf2s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf2s.nsg13_hv_pmos[vdss])
echo "sat_f2s_mm_v = $&mg"
let mg = abs(@n.xdut.xsq.xf2d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf2d.nsg13_hv_pmos[vdss])
echo "sat_f2d_mm_v = $&mg"
let mg = abs(@n.xdut.xsq.xf1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xf1.nsg13_hv_pmos[vdss])
echo "sat_f1_mm_v = $&mg"
let mg = abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[vdss])
echo "sat_m3s_mm_v = $&mg"
let mg = abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[vdss])
echo "sat_m3d_mm_v = $&mg"
let mg = abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[vdss])
echo "sat_m4s_mm_v = $&mg"
let mg = abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[vdss])
echo "sat_m4d_mm_v = $&mg"
.endc
.end
