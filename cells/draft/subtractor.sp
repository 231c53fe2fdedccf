.subckt subtractor vdd vss d3s d3d gpy gny vbp vcn vcp ed ncmp pmon sp sn
* product into the comparator: sinks I3s, sources I3d and the IB/2 limit
* I3d is copied at 2.2 times its size and scaled back by the PMOS mirror
XS1 sn d3s vss vss sg13_hv_nmos w=25u l=4u ng=5
XCN ncmp vcn sn vss sg13_hv_nmos w=40u l=1u
XI1 pic d3d vss vss sg13_hv_nmos w=55u l=4u ng=11
XPIC pi vcp pid vdd sg13_hv_pmos w=70u l=1u
XIC pi vcn pic vss sg13_hv_nmos w=45u l=1u
XPI pid pi vdd vdd sg13_hv_pmos w=77u l=6u ng=11
XP1 sp pi vdd vdd sg13_hv_pmos w=35u l=6u ng=5
XLIM sp vbp vdd vdd sg13_hv_pmos w=10.33u l=5u
XCP ncmp vcp sp vdd sg13_hv_pmos w=40u l=1u
* fifth copy to pmon
XS2 snq d3s vss vss sg13_hv_nmos w=5u l=4u
XCNq pmon vcn snq vss sg13_hv_nmos w=8u l=1u
XP2 spq pi vdd vdd sg13_hv_pmos w=7u l=6u
XCPq pmon vcp spq vdd sg13_hv_pmos w=8u l=1u
* y terms: -2k x into the difference loop, 2k x / 5 into pmon
XYP1 yn1c gpy vdd vdd sg13_hv_pmos w=25u l=2u ng=5
XYP1C yn1 vcp yn1c vdd sg13_hv_pmos w=25u l=1u
XYND yn1 yn1 vss vss sg13_hv_nmos w=10u l=4u ng=5
XYNO ed yn1 vss vss sg13_hv_nmos w=10u l=4u ng=5
XYN1 yp1c gny vss vss sg13_hv_nmos w=10u l=8u ng=5
XYN1C yp1 vcn yp1c vss sg13_hv_nmos w=25u l=1u
XYPD yp1 yp1 vdd vdd sg13_hv_pmos w=15u l=6u ng=5
XYPO ypoc yp1 vdd vdd sg13_hv_pmos w=15u l=6u ng=5
XYPC ed vcp ypoc vdd sg13_hv_pmos w=25u l=1u
XYQP spq gpy vdd vdd sg13_hv_pmos w=5u l=2u
XYQN snq gny vss vss sg13_hv_nmos w=2u l=8u
.ends
