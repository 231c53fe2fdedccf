* vinpowertrip top level, hand-written: wires the five leaf cells
* Every leaf cell is drawn and extracted; each net between cells carries an estimated 20 fF of wiring.

.subckt vinpowertrip vdd vss iref ix iy code1 code0 flag pmon
xbias vdd vss iref vbp vcn vcp vmid bias
xbx vdd vss ix code0 code1 vmid iref vbp vcp es ed ed gpx gnx buffer
xby vdd vss iy code0 code1 vmid iref vbp vcp es ncmp ysn gpy gny buffer
xsq vdd vss iref vbp es ed d3s d3d squarer_pair
xsub vdd vss d3s d3d gpy gny vbp vcn vcp ed ncmp pmon ysp ysn subtractor
xcmp vdd vss ncmp iref vbp flag comparator

* wiring between cells
cw_iref iref vss 20f
cw_vbp vbp vss 20f
cw_vcn vcn vss 20f
cw_vcp vcp vss 20f
cw_vmid vmid vss 20f
cw_es es vss 20f
cw_ed ed vss 20f
cw_gpy gpy vss 20f
cw_gny gny vss 20f
cw_ysn ysn vss 20f
cw_d3s d3s vss 20f
cw_d3d d3d vss 20f
cw_ncmp ncmp vss 20f
cw_ix ix vss 20f
cw_iy iy vss 20f
cw_code0 code0 vss 20f
cw_code1 code1 vss 20f
cw_flag flag vss 20f
cw_pmon pmon vss 20f
.ends
