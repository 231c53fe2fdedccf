* vinpowertrip comparator alone: rising and falling thresholds from DC sweeps of a Norton current at its input
.include ../build/netlist/bias.spice
.options method=gear reltol=1e-4 itl1=500 itl2=200

vdd vdd 0 {vdd}

* reference and bias cell
iiref 0 vbn 10u
rref vbn 0 100meg
cref vbn 0 1p
xbias vdd 0 vbn vbp vcn vcp vmid bias

* The input sinks current from ncmp, as a product above IB/2 does in the
* block, so the flag rises with the swept current. Each sweep is a step
* counter that a bench source maps to the current, from -15 % to +10 % of
* IB in 0.05 % steps, after five settling steps on the first value.
rin ncmp 0 20meg
cin ncmp 0 1p
vstep step 0 0
venf enf 0 1
bforward fwd 0 i = 10u * v(enf) * pwl(v(step), 5, -0.15, 505, 0.10)
vforward ncmp fwd 0
venr enr 0 0
breverse rev 0 i = 10u * v(enr) * pwl(v(step), 5, 0.10, 505, -0.15)
vreverse ncmp rev 0

xcmp vdd 0 ncmp vbn vbp flag comparator

* flag drives one hv inverter
xlin flin flag 0 0 sg13_hv_nmos w=1u l=0.45u
xlip flin flag vdd vdd sg13_hv_pmos w=2u l=0.45u
cfl flag 0 20f

.control
dc vstep 0 505 1
wrdata comparator_forward.txt i(vforward) v(flag)

* reverse: starts above the rising threshold, so the flag starts high
alter venf dc = 0
alter venr dc = 1
dc vstep 0 505 1
wrdata comparator_reverse.txt i(vreverse) v(flag)
.endc
.end
