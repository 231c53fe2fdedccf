.subckt comparator vdd vss in vbn vbp flag
* current-starved gain stage
XGT gt vbp vdd vdd sg13_hv_pmos w=10u l=5u
XGP a in gt vdd sg13_hv_pmos w=4u l=1u
XGN a in gb vss sg13_hv_nmos w=1u l=1u
XGB gb vbn vss vss sg13_hv_nmos w=5u l=10u
* push-pull followers back to the input
XFN vdd a in vss sg13_hv_nmos w=4u l=0.5u
XFP vss a in vdd sg13_hv_pmos w=8u l=0.5u
* second starved stage squares up
XQT qt vbp vdd vdd sg13_hv_pmos w=10u l=5u
XQP b a qt vdd sg13_hv_pmos w=2u l=0.45u
XQN b a qb vss sg13_hv_nmos w=1u l=8u
XQB qb vbn vss vss sg13_hv_nmos w=10u l=10u ng=2
* output inverter
XOP flag b vdd vdd sg13_hv_pmos w=2u l=0.45u
XON flag b vss vss sg13_hv_nmos w=1u l=0.45u
* hysteresis leg IB/18, switched in series while flag is high
XHS hd vbn vss vss sg13_hv_nmos w=1u l=18u
XHW in flag hd vss sg13_hv_nmos w=2u l=0.45u
.ends
