* vinpowertrip budget operating point: current and gm of every device in the error budget at the trip point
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
let ncode = v(ncode)
echo "code = $&ncode"

* bias master and PMOS unit
foreach dev xmn0 xmn1
  let ids = abs(@n.xdut.xbias.{$dev}.nsg13_hv_nmos[ids])
  let gm = @n.xdut.xbias.{$dev}.nsg13_hv_nmos[gm]
  echo "ids_xbias_{$dev} = $&ids"
  echo "gm_xbias_{$dev} = $&gm"
end
let ids = abs(@n.xdut.xbias.xmp0.nsg13_hv_pmos[ids])
let gm = @n.xdut.xbias.xmp0.nsg13_hv_pmos[gm]
echo "ids_xbias_xmp0 = $&ids"
echo "gm_xbias_xmp0 = $&gm"

* both buffers: diode units and 2k x legs
foreach inst xbx xby
  foreach dev xd11 xl0n xl1na xl1nb xo1n xo2n xpb
    let ids = abs(@n.xdut.{$inst}.{$dev}.nsg13_hv_nmos[ids])
    let gm = @n.xdut.{$inst}.{$dev}.nsg13_hv_nmos[gm]
    echo "ids_{$inst}_{$dev} = $&ids"
    echo "gm_{$inst}_{$dev} = $&gm"
  end
  foreach dev xd10 xl0p xl1pa xl1pb xo1p xo2p xnb
    let ids = abs(@n.xdut.{$inst}.{$dev}.nsg13_hv_pmos[ids])
    let gm = @n.xdut.{$inst}.{$dev}.nsg13_hv_pmos[gm]
    echo "ids_{$inst}_{$dev} = $&ids"
    echo "gm_{$inst}_{$dev} = $&gm"
  end
end

* squarer pair: sinks, I3 diodes and copies, loop devices
foreach dev xn1 xn2s xn2d xd3s xc3s xd3d xc3d
  let ids = abs(@n.xdut.xsq.{$dev}.nsg13_hv_nmos[ids])
  let gm = @n.xdut.xsq.{$dev}.nsg13_hv_nmos[gm]
  echo "ids_xsq_{$dev} = $&ids"
  echo "gm_xsq_{$dev} = $&gm"
end
foreach dev xm1 xm2s xm3s xm4s xm2d xm3d xm4d
  let ids = abs(@n.xdut.xsq.{$dev}.nsg13_hv_pmos[ids])
  let gm = @n.xdut.xsq.{$dev}.nsg13_hv_pmos[gm]
  echo "ids_xsq_{$dev} = $&ids"
  echo "gm_xsq_{$dev} = $&gm"
end

* subtractor: copies into the comparator node and the y mirrors into ed
foreach dev xs1 xi1 xyn1 xynd xyno
  let ids = abs(@n.xdut.xsub.{$dev}.nsg13_hv_nmos[ids])
  let gm = @n.xdut.xsub.{$dev}.nsg13_hv_nmos[gm]
  echo "ids_xsub_{$dev} = $&ids"
  echo "gm_xsub_{$dev} = $&gm"
end
foreach dev xpi xp1 xlim xypd xypo xyp1
  let ids = abs(@n.xdut.xsub.{$dev}.nsg13_hv_pmos[ids])
  let gm = @n.xdut.xsub.{$dev}.nsg13_hv_pmos[gm]
  echo "ids_xsub_{$dev} = $&ids"
  echo "gm_xsub_{$dev} = $&gm"
end
.endc
.end
