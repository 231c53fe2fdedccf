* vinpowertrip budget operating point: gm/I of the matched devices at the trip point
.include ../cells/vinpowertrip.spice
.include dc_sources.inc
.include fixture.inc
.options method=gear reltol=1e-4

.control
op
let fs = (1 + v(ncode)) * 10u
set fs = "$&fs"
let half = 0.5 * fs
set half = "$&half"
alter iiy dc = $fs
alter iix dc = $half
op
let gmi = @n.xdut.xbias.xmn0.nsg13_hv_nmos[gm] / abs(@n.xdut.xbias.xmn0.nsg13_hv_nmos[ids])
echo "gmi_bias_mn0 = $&gmi"
let gmi = @n.xdut.xbias.xmp0.nsg13_hv_pmos[gm] / abs(@n.xdut.xbias.xmp0.nsg13_hv_pmos[ids])
echo "gmi_bias_mp0 = $&gmi"
let gmi = @n.xdut.xsub.xlim.nsg13_hv_pmos[gm] / abs(@n.xdut.xsub.xlim.nsg13_hv_pmos[ids])
echo "gmi_sub_lim = $&gmi"
let gmi = @n.xdut.xsq.xn1.nsg13_hv_nmos[gm] / abs(@n.xdut.xsq.xn1.nsg13_hv_nmos[ids])
echo "gmi_sq_n1 = $&gmi"
let gmi = @n.xdut.xsq.xn2s.nsg13_hv_nmos[gm] / abs(@n.xdut.xsq.xn2s.nsg13_hv_nmos[ids])
echo "gmi_sq_n2s = $&gmi"
let gmi = @n.xdut.xsq.xn2d.nsg13_hv_nmos[gm] / abs(@n.xdut.xsq.xn2d.nsg13_hv_nmos[ids])
echo "gmi_sq_n2d = $&gmi"
let gmi = @n.xdut.xsq.xm1.nsg13_hv_pmos[gm] / abs(@n.xdut.xsq.xm1.nsg13_hv_pmos[ids])
echo "gmi_sq_m1 = $&gmi"
let gmi = @n.xdut.xsq.xm2s.nsg13_hv_pmos[gm] / abs(@n.xdut.xsq.xm2s.nsg13_hv_pmos[ids])
echo "gmi_sq_m2s = $&gmi"
let gmi = @n.xdut.xsq.xm3s.nsg13_hv_pmos[gm] / abs(@n.xdut.xsq.xm3s.nsg13_hv_pmos[ids])
echo "gmi_sq_m3s = $&gmi"
let gmi = @n.xdut.xsq.xm4s.nsg13_hv_pmos[gm] / abs(@n.xdut.xsq.xm4s.nsg13_hv_pmos[ids])
echo "gmi_sq_m4s = $&gmi"
let gmi = @n.xdut.xsq.xm2d.nsg13_hv_pmos[gm] / abs(@n.xdut.xsq.xm2d.nsg13_hv_pmos[ids])
echo "gmi_sq_m2d = $&gmi"
let gmi = @n.xdut.xsq.xm3d.nsg13_hv_pmos[gm] / abs(@n.xdut.xsq.xm3d.nsg13_hv_pmos[ids])
echo "gmi_sq_m3d = $&gmi"
let gmi = @n.xdut.xsq.xm4d.nsg13_hv_pmos[gm] / abs(@n.xdut.xsq.xm4d.nsg13_hv_pmos[ids])
echo "gmi_sq_m4d = $&gmi"
let gmi = @n.xdut.xsq.xd3s.nsg13_hv_nmos[gm] / abs(@n.xdut.xsq.xd3s.nsg13_hv_nmos[ids])
echo "gmi_sq_d3s = $&gmi"
let gmi = @n.xdut.xsub.xs1.nsg13_hv_nmos[gm] / abs(@n.xdut.xsub.xs1.nsg13_hv_nmos[ids])
echo "gmi_sub_s1 = $&gmi"
let gmi = @n.xdut.xsq.xd3d.nsg13_hv_nmos[gm] / abs(@n.xdut.xsq.xd3d.nsg13_hv_nmos[ids])
echo "gmi_sq_d3d = $&gmi"
let gmi = @n.xdut.xsub.xi1.nsg13_hv_nmos[gm] / abs(@n.xdut.xsub.xi1.nsg13_hv_nmos[ids])
echo "gmi_sub_i1 = $&gmi"
let gmi = @n.xdut.xsub.xpi.nsg13_hv_pmos[gm] / abs(@n.xdut.xsub.xpi.nsg13_hv_pmos[ids])
echo "gmi_sub_pi = $&gmi"
let gmi = @n.xdut.xsub.xp1.nsg13_hv_pmos[gm] / abs(@n.xdut.xsub.xp1.nsg13_hv_pmos[ids])
echo "gmi_sub_p1 = $&gmi"
let gmi = @n.xdut.xbx.xd10.nsg13_hv_pmos[gm] / abs(@n.xdut.xbx.xd10.nsg13_hv_pmos[ids])
echo "gmi_bx_d10 = $&gmi"
let gmi = @n.xdut.xbx.xd11.nsg13_hv_nmos[gm] / abs(@n.xdut.xbx.xd11.nsg13_hv_nmos[ids])
echo "gmi_bx_d11 = $&gmi"
let gmi = @n.xdut.xby.xd10.nsg13_hv_pmos[gm] / abs(@n.xdut.xby.xd10.nsg13_hv_pmos[ids])
echo "gmi_by_d10 = $&gmi"
let gmi = @n.xdut.xby.xd11.nsg13_hv_nmos[gm] / abs(@n.xdut.xby.xd11.nsg13_hv_nmos[ids])
echo "gmi_by_d11 = $&gmi"
let gmi = @n.xdut.xsub.xynd.nsg13_hv_nmos[gm] / abs(@n.xdut.xsub.xynd.nsg13_hv_nmos[ids])
echo "gmi_sub_ynd = $&gmi"
let gmi = @n.xdut.xsub.xypd.nsg13_hv_pmos[gm] / abs(@n.xdut.xsub.xypd.nsg13_hv_pmos[ids])
echo "gmi_sub_ypd = $&gmi"
.endc
.end
