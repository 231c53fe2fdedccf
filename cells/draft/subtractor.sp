.subckt subtractor vdd vss d3s d3d gpy gny vbp vcn vcp ed ncmp pmon sp sn
* product into the comparator: sinks I3s, sources I3d and the IB/2 limit
XS1 sn d3s vss vss sg13_hv_nmos w=16u l=4u ng=4
XCN ncmp vcn sn vss sg13_hv_nmos w=10u l=1u
XI1 pic d3d vss vss sg13_hv_nmos w=16u l=4u ng=4
XIC pi vcn pic vss sg13_hv_nmos w=10u l=1u
XPI pi pi vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XP1 sp pi vdd vdd sg13_hv_pmos w=40u l=4u ng=4
XLIM sp vbp vdd vdd sg13_hv_pmos w=10u l=5u
XCP ncmp vcp sp vdd sg13_hv_pmos w=20u l=1u
* quarter copy to pmon
XS2 snq d3s vss vss sg13_hv_nmos w=4u l=4u
XCNq pmon vcn snq vss sg13_hv_nmos w=2.5u l=1u
XP2 spq pi vdd vdd sg13_hv_pmos w=10u l=4u
XCPq pmon vcp spq vdd sg13_hv_pmos w=5u l=1u
* y terms: -2x into the difference loop, 0.5x into pmon
XYP1a yn1c gpy vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XYP1b yn1c gpy vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XYP1C yn1 vcp yn1c vdd sg13_hv_pmos w=20u l=1u
XYND yn1 yn1 vss vss sg13_hv_nmos w=4u l=2u ng=2
XYNO ed yn1 vss vss sg13_hv_nmos w=4u l=2u ng=2
XYN1a yp1c gny vss vss sg13_hv_nmos w=4u l=2u ng=2
XYN1b yp1c gny vss vss sg13_hv_nmos w=4u l=2u ng=2
XYN1C yp1 vcn yp1c vss sg13_hv_nmos w=10u l=1u
XYPD yp1 yp1 vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XYPO ypoc yp1 vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XYPC ed vcp ypoc vdd sg13_hv_pmos w=20u l=1u
XYQP spq gpy vdd vdd sg13_hv_pmos w=5u l=2u
XYQN snq gny vss vss sg13_hv_nmos w=2u l=2u
.ends
