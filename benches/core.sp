* vinpowertrip core: squarer pair and subtractor alone over the four-quadrant grid
.include ../build/netlist/bias.spice
.options method=gear reltol=1e-4 itl1=500 itl2=200

vdd vdd 0 {vdd}

* reference and bias cell
iiref 0 vbn 10u
rref vbn 0 100meg
cref vbn 0 1p
xbias vdd 0 vbn vbp vcn vcp vmid bias

* Grid inputs x and y in amperes, each divided by 1 + m as the buffers do.
* The bench stands in for the two buffers at code 3. Each output leg is a
* bench mirror fed from a Norton source, so a leg runs out of compliance at
* the rails as the buffer's does. The y gates come from diodes of eight
* fingers of the buffer's unit, the core diode with its three code legs.
vxin xin 0 0
vyin yin 0 0
.param iq = 2u

* es takes 2k (x + y) out, ed takes 2k x out
bpes npes 0 i = {iq} + 2.5 * max(-(v(xin) + v(yin)), 0)
xpesd npes npes vdd vdd sg13_hv_pmos w=10u l=2u
xpes es npes vdd vdd sg13_hv_pmos w=10u l=2u
bnes 0 nnes i = {iq} + 2.5 * max(v(xin) + v(yin), 0)
xnesd nnes nnes 0 0 sg13_hv_nmos w=5u l=2u
xnes es nnes 0 0 sg13_hv_nmos w=5u l=2u
res es 0 20meg
ces es 0 1p

bped nped 0 i = {iq} + 2.5 * max(-v(xin), 0)
xpedd nped nped vdd vdd sg13_hv_pmos w=10u l=2u
xped ed nped vdd vdd sg13_hv_pmos w=10u l=2u
bned 0 nned i = {iq} + 2.5 * max(v(xin), 0)
xnedd nned nned 0 0 sg13_hv_nmos w=5u l=2u
xned ed nned 0 0 sg13_hv_nmos w=5u l=2u
red ed 0 20meg
ced ed 0 1p

* y diodes for the subtractor's own copies
bgpy gpy 0 i = {5u} + 4 * max(-v(yin), 0)
xdpy gpy gpy vdd vdd sg13_hv_pmos w=40u l=2u ng=8
bgny 0 gny i = {5u} + 4 * max(v(yin), 0)
xdny gny gny 0 0 sg13_hv_nmos w=16u l=8u ng=8

* the y buffer's second leg: PMOS half into ncmp, NMOS half out of sn
xysp ncmp gpy vdd vdd sg13_hv_pmos w=25u l=2u ng=5
xysn sn gny 0 0 sg13_hv_nmos w=10u l=8u ng=5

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
