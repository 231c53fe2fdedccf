* bench fixture around vinpowertrip: Norton inputs, code straps, flag and pmon loads
* A deck that includes it gives the supply source vdd, the input sources iix and iiy,
* and the code straps' rise time strap_rise.
vcodeval ncode 0 {code}

* reference and inputs: 100 Mohm and 20 Mohm Norton sources with 1 pF
iiref 0 iref 10u
rref iref 0 100meg
cref iref 0 1p
rix ix 0 20meg
cix ix 0 1p
riy iy 0 20meg
ciy iy 0 1p

* code straps from vdd through 1 kohm
vc1 c1s 0 dc {vdd*floor(code/2)} pwl(0 0 {strap_rise} {vdd*floor(code/2)})
vc0 c0s 0 dc {vdd*(code-2*floor(code/2))} pwl(0 0 {strap_rise} {vdd*(code-2*floor(code/2))})
rc1 c1s code1 1k
rc0 c0s code0 1k

* pmon held at vdd/2, flag drives one hv inverter
vpm pmh 0 {vdd/2}
rpm pmh pmr 1k
vpmon pmr pmon 0
xlin flin flag 0 0 sg13_hv_nmos w=1u l=0.45u
xlip flin flag vdd vdd sg13_hv_pmos w=2u l=0.45u
cfl flag 0 20f

xdut vdd 0 iref ix iy code1 code0 flag pmon vinpowertrip
