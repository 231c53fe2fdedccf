.subckt bias vdd vss vbn vbp vcn vcp vmid
XMN0 vbn vbn vss vss sg13_hv_nmos w=10u l=10u ng=2
XMN1 vbp vbn vss vss sg13_hv_nmos w=10u l=10u ng=2
XMP0 vbp vbp vdd vdd sg13_hv_pmos w=20u l=5u ng=2
XMP1 vcn vbp vdd vdd sg13_hv_pmos w=10u l=20u
XMNC vcn vcn vss vss sg13_hv_nmos w=1u l=48u
XMN2 vcp vbn vss vss sg13_hv_nmos w=5u l=40u
XMPC vcp vcp vdd vdd sg13_hv_pmos w=1.4u l=24u
XMM1 vmid vmid vdd vdd sg13_hv_pmos w=1u l=20u
XMM2 vss vss vmid vmid sg13_hv_pmos w=1u l=20u

.ends
