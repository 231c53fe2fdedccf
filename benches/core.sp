* vinpowertrip core: squarer pair and subtractor alone over the four-quadrant grid
.include ../build/netlist/bias.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* reference and bias cell
iiref 0 vbn 10u
rref vbn 0 100meg
cref vbn 0 1p
xbias vdd 0 vbn vbp vcn vcp vmid bias

* Grid inputs x and y in amperes, each divided by 1 + m as the buffers do.
* The bench stands in for the two buffers at code 3: Norton legs of 2k x
* into the error nodes and the y terms, and diodes of eight fingers (the
* core diode with its three code legs) that give the subtractor its y gates.
vxin xin 0 0
vyin yin 0 0
.param iq = 5u

bes es 0 i = {2.5} * (v(xin) + v(yin))
res es 0 20meg
ces es 0 1p
bed ed 0 i = {2.5} * v(xin)
red ed 0 20meg
ced ed 0 1p

bgpy gpy 0 i = {iq} + 4 * max(-v(yin), 0)
xdpy gpy gpy vdd vdd sg13_hv_pmos w=40u l=2u ng=8
bgny 0 gny i = {iq} + 4 * max(v(yin), 0)
xdny gny gny 0 0 sg13_hv_nmos w=16u l=2u ng=8

bysp 0 ncmp i = 0.625 * ({iq} + 4 * max(-v(yin), 0))
rysp ncmp 0 20meg
bysn sn 0 i = 0.625 * ({iq} + 4 * max(v(yin), 0))
rysn sn 0 20meg

xsq vdd 0 vbn vbp es ed d3s d3d squarer_pair
xsub vdd 0 d3s d3d gpy gny vbp vcn vcp ed ncmp pmon sp sn subtractor

* comparator node and pmon held near their working levels
vcmp ncmh 0 {vdd/2}
rcmp ncmh ncmp 1k
vpm pmh 0 {vdd/2}
rpm pmh pmr 1k
vpmon pmr pmon 0

.control
* x is the inner sweep, y the outer, nine points each from -IB to +IB
dc vxin -10u 10u 2.5u vyin -10u 10u 2.5u
wrdata core_sweep.txt i(vpmon)
.endc
.end
