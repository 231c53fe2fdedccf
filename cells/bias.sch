v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell ports} -500 -120 0 0 0.3 0.3 {}
C {iopin.sym} -480 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -480 0 0 0 {name=p2 lab=vss}
C {iopin.sym} -480 40 0 0 {name=p3 lab=vbn}
C {iopin.sym} -480 80 0 0 {name=p4 lab=vbp}
C {iopin.sym} -480 120 0 0 {name=p5 lab=vcn}
C {iopin.sym} -480 160 0 0 {name=p6 lab=vcp}
C {iopin.sym} -480 200 0 0 {name=p7 lab=vmid}
T {iref master diode} -80 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN0 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l1 lab=vbn}
N 20 120 20 100 {lab=vbn}
C {lab_pin.sym} 20 100 0 1 {name=l2 lab=vbn}
N 20 180 20 200 {lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l3 lab=vss}
N 20 150 80 150 {lab=vss}
C {lab_pin.sym} 80 150 0 1 {name=l4 lab=vss}
T {iref master, W/L = 1, halves use one finger} -70 212 0 0 0.2 0.2 {}
T {PMOS unit diode} 220 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP0 l=5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=vbp}
N 320 -30 320 -50 {lab=vdd}
C {lab_pin.sym} 320 -50 0 1 {name=l6 lab=vdd}
N 320 30 320 50 {lab=vbp}
C {lab_pin.sym} 320 50 0 1 {name=l7 lab=vbp}
N 320 0 380 0 {lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {PMOS unit, W/L = 4, Vov near 0.4 V} 230 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MN1 l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l9 lab=vbn}
N 320 120 320 100 {lab=vbp}
C {lab_pin.sym} 320 100 0 1 {name=l10 lab=vbp}
N 320 180 320 200 {lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l11 lab=vss}
N 320 150 380 150 {lab=vss}
C {lab_pin.sym} 380 150 0 1 {name=l12 lab=vss}
T {unit IB copy into PMOS diode} 230 212 0 0 0.2 0.2 {}
T {cascode gate diodes} 520 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1 l=20u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=vbp}
N 620 -30 620 -50 {lab=vdd}
C {lab_pin.sym} 620 -50 0 1 {name=l14 lab=vdd}
N 620 30 620 50 {lab=vcn}
C {lab_pin.sym} 620 50 0 1 {name=l15 lab=vcn}
N 620 0 680 0 {lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vdd}
T {four times XMP0 length, about IB/8 into vcn} 530 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 0 0 0 {name=MPC l=24u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 850 0 0 0 {name=l17 lab=vcp}
N 890 -30 890 -50 {lab=vdd}
C {lab_pin.sym} 890 -50 0 1 {name=l18 lab=vdd}
N 890 30 890 50 {lab=vcp}
C {lab_pin.sym} 890 50 0 1 {name=l19 lab=vcp}
N 890 0 950 0 {lab=vdd}
C {lab_pin.sym} 950 0 0 1 {name=l20 lab=vdd}
T {24u sets vcp for the PMOS cascodes at slow_cold} 800 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MNC l=48u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l21 lab=vcn}
N 620 120 620 100 {lab=vcn}
C {lab_pin.sym} 620 100 0 1 {name=l22 lab=vcn}
N 620 180 620 200 {lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l23 lab=vss}
N 620 150 680 150 {lab=vss}
C {lab_pin.sym} 680 150 0 1 {name=l24 lab=vss}
T {long, vcn 1.73 V at slow_cold} 530 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 870 150 0 0 {name=MN2 l=40u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 850 150 0 0 {name=l25 lab=vbn}
N 890 120 890 100 {lab=vcp}
C {lab_pin.sym} 890 100 0 1 {name=l26 lab=vcp}
N 890 180 890 200 {lab=vss}
C {lab_pin.sym} 890 200 0 1 {name=l27 lab=vss}
N 890 150 950 150 {lab=vss}
C {lab_pin.sym} 950 150 0 1 {name=l28 lab=vss}
T {four times XMN0 length, about IB/8 into vcp} 800 212 0 0 0.2 0.2 {}
T {mid rail divider} 1120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MM1 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l29 lab=vmid}
N 1220 -30 1220 -50 {lab=vdd}
C {lab_pin.sym} 1220 -50 0 1 {name=l30 lab=vdd}
N 1220 30 1220 50 {lab=vmid}
C {lab_pin.sym} 1220 50 0 1 {name=l31 lab=vmid}
N 1220 0 1280 0 {lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l32 lab=vdd}
T {long diode, own well, vmid at vdd/2} 1130 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 150 0 0 {name=MM2 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l33 lab=vss}
N 1220 120 1220 100 {lab=vmid}
C {lab_pin.sym} 1220 100 0 1 {name=l34 lab=vmid}
N 1220 180 1220 200 {lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l35 lab=vss}
N 1220 150 1280 150 {lab=vmid}
C {lab_pin.sym} 1280 150 0 1 {name=l36 lab=vmid}
T {matches XMM1, own well on vmid} 1130 212 0 0 0.2 0.2 {}
