* vinpowertrip bias cell alone: unit copies of iref and vbp, cascoded into vdd/2
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* reference
iiref 0 iref 10u
rref iref 0 100meg
cref iref 0 1p
xbias vdd 0 iref vbp vcn vcp vmid bias

* NMOS unit copy of the iref master under a vcn cascode; vnsense reads the
* current it sinks from vdd/2
xncopy nc iref 0 0 sg13_hv_nmos w=10u l=10u ng=2
xncasc nd vcn nc 0 sg13_hv_nmos w=10u l=1u
vnsense half nd 0

* PMOS unit copy of the vbp diode under a vcp cascode; vpsense reads the
* current it sources into vdd/2
xpcopy pc vbp vdd vdd sg13_hv_pmos w=20u l=5u ng=2
xpcasc pd vcp pc vdd sg13_hv_pmos w=20u l=1u
vpsense pd half 0

.control
* one point at the reference's own 10 uA
dc iiref 10u 10u 1u
wrdata bias_copies.txt i(vnsense) i(vpsense)
.endc
.end
