.subckt squarer_pair vdd vss vbn vbp es ed d3s d3d
* shared M1, a diode on its IB sink, and the s1 feed diode
XM1 g1 g1 s1 s1 sg13_hv_pmos w=8u l=2u
XN1 g1 vbn vss vss sg13_hv_nmos w=10u l=10u ng=2
XF1 s1 s1 vdd vdd sg13_hv_pmos w=80u l=1u
* sum loop, M4 drain es is the error node
XM3s d3s g1 s2s s2s sg13_hv_pmos w=8u l=2u
XD3s d3s d3s vss vss sg13_hv_nmos w=16u l=4u ng=4
XM2s g2s g2s s2s s2s sg13_hv_pmos w=8u l=2u
XN2s g2s vbn vss vss sg13_hv_nmos w=10u l=10u ng=2
XM4s es g2s s1 s1 sg13_hv_pmos w=8u l=2u
XC3s es d3s vss vss sg13_hv_nmos w=16u l=4u ng=4
XAs f2s es vss vss sg13_hv_nmos w=4u l=2u
XBs f2s f2s vdd vdd sg13_hv_pmos w=10u l=1u
XF2s s2s f2s vdd vdd sg13_hv_pmos w=40u l=1u
XWs vss vss s2s s2s sg13_hv_pmos w=4u l=10u
XCs es vss cap_cmim w=56u l=56u
* difference loop
XM3d d3d g1 s2d s2d sg13_hv_pmos w=8u l=2u
XD3d d3d d3d vss vss sg13_hv_nmos w=16u l=4u ng=4
XM2d g2d g2d s2d s2d sg13_hv_pmos w=8u l=2u
XN2d g2d vbn vss vss sg13_hv_nmos w=10u l=10u ng=2
XM4d ed g2d s1 s1 sg13_hv_pmos w=8u l=2u
XC3d ed d3d vss vss sg13_hv_nmos w=16u l=4u ng=4
XAd f2d ed vss vss sg13_hv_nmos w=4u l=2u
XBd f2d f2d vdd vdd sg13_hv_pmos w=10u l=1u
XF2d s2d f2d vdd vdd sg13_hv_pmos w=40u l=1u
XWd vss vss s2d s2d sg13_hv_pmos w=4u l=10u
XCd ed vss cap_cmim w=56u l=56u
.ends
