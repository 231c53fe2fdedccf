* vinpowertrip buffer: one class-AB buffer alone, its two legs into held error nodes
.include ../build/netlist/bias.spice
.include ../build/netlist/buffer.spice
.options method=gear reltol=1e-4 itl1=500 itl2=200

vdd vdd 0 {vdd}

* reference and bias cell
iiref 0 iref 10u
rref iref 0 100meg
cref iref 0 1p
xbias vdd 0 iref vbp vcn vcp vmid bias

* code straps, and the Norton input at unit times full scale, (1 + m) IB
vc1 code1 0 {vdd*floor(code/2)}
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vunit unit 0 0
bix 0 ix i = {(1 + code) * 10u} * v(unit)
rix ix 0 20meg
cix ix 0 1p

xbx vdd 0 ix code0 code1 vmid iref vbp vcp es ed ed gpx gnx buffer

* Both legs are held at the gate of a bench diode of the servo amplifier's
* size (XAs) at 5 uA, which sits where the error nodes sit at zero input
* (0.68 V against 0.69 V at typ) and follows them over the corners. Each
* leg's current is read in a zero-volt source.
inode 0 node 5u
xnode node node 0 0 sg13_hv_nmos w=12u l=1u
elevel level 0 node 0 1
ves level es 0
ved level ed 0

.control
dc vunit -1 1 0.05
wrdata buffer_legs.txt i(ves) i(ved)
.endc
.end
