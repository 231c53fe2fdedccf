.subckt buffer vdd vss in code0 code1 vmid vbn vbp vcn vcp o1 o2p o2n gp gn
* class-AB bias stack, mid held at vmid
XBT bn vbp vdd vdd sg13_hv_pmos w=10u l=5u
XBN bn bn vmid vmid sg13_hv_nmos w=10u l=1u
XBP bp bp vmid vmid sg13_hv_pmos w=20u l=1u
XBB bp vbn vss vss sg13_hv_nmos w=5u l=10u
* followers
XFN gp bn in in sg13_hv_nmos w=10u l=1u
XFP gn bp in in sg13_hv_pmos w=20u l=1u
* core diodes
XD10 gp gp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XD11 gn gn vss vss sg13_hv_nmos w=4u l=8u ng=2
* code legs, code0 x1 and code1 x2, switched in the gate path
XL0P gp lg0p vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XL1Pa gp lg1p vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XL1Pb gp lg1p vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XL0N gn lg0n vss vss sg13_hv_nmos w=4u l=8u ng=2
XL1Na gn lg1n vss vss sg13_hv_nmos w=4u l=8u ng=2
XL1Nb gn lg1n vss vss sg13_hv_nmos w=4u l=8u ng=2
* gate switches
XS0PN gp c0 lg0p vss sg13_hv_nmos w=1u l=0.45u
XS0PP gp c0b lg0p vdd sg13_hv_pmos w=2u l=0.45u
XS0PO lg0p c0 vdd vdd sg13_hv_pmos w=1u l=0.45u
XS1PN gp c1 lg1p vss sg13_hv_nmos w=1u l=0.45u
XS1PP gp c1b lg1p vdd sg13_hv_pmos w=2u l=0.45u
XS1PO lg1p c1 vdd vdd sg13_hv_pmos w=1u l=0.45u
XS0NN gn c0 lg0n vss sg13_hv_nmos w=1u l=0.45u
XS0NP gn c0b lg0n vdd sg13_hv_pmos w=2u l=0.45u
XS0NO lg0n c0b vss vss sg13_hv_nmos w=1u l=0.45u
XS1NN gn c1 lg1n vss sg13_hv_nmos w=1u l=0.45u
XS1NP gn c1b lg1n vdd sg13_hv_pmos w=2u l=0.45u
XS1NO lg1n c1b vss vss sg13_hv_nmos w=1u l=0.45u
* code inverters, two deep so c0 follows code0
XI0AN c0b code0 vss vss sg13_hv_nmos w=1u l=0.45u
XI0AP c0b code0 vdd vdd sg13_hv_pmos w=2u l=0.45u
XI0BN c0 c0b vss vss sg13_hv_nmos w=1u l=0.45u
XI0BP c0 c0b vdd vdd sg13_hv_pmos w=2u l=0.45u
XI1AN c1b code1 vss vss sg13_hv_nmos w=1u l=0.45u
XI1AP c1b code1 vdd vdd sg13_hv_pmos w=2u l=0.45u
XI1BN c1 c1b vss vss sg13_hv_nmos w=1u l=0.45u
XI1BP c1 c1b vdd vdd sg13_hv_pmos w=2u l=0.45u
* 2k x output legs, k = 1.25: five half-unit fingers, PMOS side cascoded
XO1P o1p gp vdd vdd sg13_hv_pmos w=25u l=2u ng=5
XO1N o1 gn vss vss sg13_hv_nmos w=10u l=8u ng=5
XO1CP o1 vcp o1p vdd sg13_hv_pmos w=25u l=1u
XO2P o2q gp vdd vdd sg13_hv_pmos w=25u l=2u ng=5
XO2N o2n gn vss vss sg13_hv_nmos w=10u l=8u ng=5
XO2CP o2p vcp o2q vdd sg13_hv_pmos w=25u l=1u
.ends
