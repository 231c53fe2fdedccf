v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell ports} -500 -120 0 0 0.3 0.3 {}
C {iopin.sym} -480 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -480 0 0 0 {name=p2 lab=vss}
C {iopin.sym} -480 40 0 0 {name=p3 lab=in}
C {iopin.sym} -480 80 0 0 {name=p4 lab=vbn}
C {iopin.sym} -480 120 0 0 {name=p5 lab=vbp}
C {iopin.sym} -480 160 0 0 {name=p6 lab=flag}
T {starved gain stage} -80 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=GT l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=vdd}
N 20 30 20 50 {lab=gt}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=gt}
N 20 0 80 0 {lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
T {IB/2 starving source} -70 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=GP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=in}
N 20 120 20 100 {lab=gt}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=gt}
N 20 180 20 200 {lab=a}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=a}
N 20 150 80 150 {lab=vdd}
C {lab_pin.sym} 80 150 0 1 {name=l8 lab=vdd}
T {4:1 width, threshold near vdd/2} -70 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=GN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=in}
N 20 270 20 250 {lab=a}
C {lab_pin.sym} 20 250 0 1 {name=l10 lab=a}
N 20 330 20 350 {lab=gb}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=gb}
N 20 300 80 300 {lab=vss}
C {lab_pin.sym} 80 300 0 1 {name=l12 lab=vss}
T {4:1 width, threshold near vdd/2} -70 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=GB l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l13 lab=vbn}
N 20 420 20 400 {lab=gb}
C {lab_pin.sym} 20 400 0 1 {name=l14 lab=gb}
N 20 480 20 500 {lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l15 lab=vss}
N 20 450 80 450 {lab=vss}
C {lab_pin.sym} 80 450 0 1 {name=l16 lab=vss}
T {IB/2 starving sink} -70 512 0 0 0.2 0.2 {}
T {feedback followers} 220 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=FN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l17 lab=a}
N 320 120 320 100 {lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l18 lab=vdd}
N 320 180 320 200 {lab=in}
C {lab_pin.sym} 320 200 0 1 {name=l19 lab=in}
N 320 150 380 150 {lab=vss}
C {lab_pin.sym} 380 150 0 1 {name=l20 lab=vss}
T {push-pull follower back to in} 230 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=FP l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l21 lab=a}
N 320 270 320 250 {lab=in}
C {lab_pin.sym} 320 250 0 1 {name=l22 lab=in}
N 320 330 320 350 {lab=vss}
C {lab_pin.sym} 320 350 0 1 {name=l23 lab=vss}
N 320 300 380 300 {lab=vdd}
C {lab_pin.sym} 380 300 0 1 {name=l24 lab=vdd}
T {push-pull follower back to in} 230 362 0 0 0.2 0.2 {}
T {second starved stage} 520 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=QT l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=vbp}
N 620 -30 620 -50 {lab=vdd}
C {lab_pin.sym} 620 -50 0 1 {name=l26 lab=vdd}
N 620 30 620 50 {lab=qt}
C {lab_pin.sym} 620 50 0 1 {name=l27 lab=qt}
N 620 0 680 0 {lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=l28 lab=vdd}
T {IB/2 starving source} 530 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=QP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l29 lab=a}
N 620 120 620 100 {lab=qt}
C {lab_pin.sym} 620 100 0 1 {name=l30 lab=qt}
N 620 180 620 200 {lab=b}
C {lab_pin.sym} 620 200 0 1 {name=l31 lab=b}
N 620 150 680 150 {lab=vdd}
C {lab_pin.sym} 680 150 0 1 {name=l32 lab=vdd}
T {minimum hv, squares up the swing} 530 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=QN l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l33 lab=a}
N 620 270 620 250 {lab=b}
C {lab_pin.sym} 620 250 0 1 {name=l34 lab=b}
N 620 330 620 350 {lab=qb}
C {lab_pin.sym} 620 350 0 1 {name=l35 lab=qb}
N 620 300 680 300 {lab=vss}
C {lab_pin.sym} 680 300 0 1 {name=l36 lab=vss}
T {long NMOS, under IB/2 at the low input level} 530 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=QB l=10u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l37 lab=vbn}
N 620 420 620 400 {lab=qb}
C {lab_pin.sym} 620 400 0 1 {name=l38 lab=qb}
N 620 480 620 500 {lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l39 lab=vss}
N 620 450 680 450 {lab=vss}
C {lab_pin.sym} 680 450 0 1 {name=l40 lab=vss}
T {IB sink, twice the source so pull-down wins} 530 512 0 0 0.2 0.2 {}
T {output inverter} 820 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 150 0 0 {name=OP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l41 lab=b}
N 920 120 920 100 {lab=vdd}
C {lab_pin.sym} 920 100 0 1 {name=l42 lab=vdd}
N 920 180 920 200 {lab=flag}
C {lab_pin.sym} 920 200 0 1 {name=l43 lab=flag}
N 920 150 980 150 {lab=vdd}
C {lab_pin.sym} 980 150 0 1 {name=l44 lab=vdd}
T {drives one gate plus wiring} 830 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=ON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=b}
N 920 270 920 250 {lab=flag}
C {lab_pin.sym} 920 250 0 1 {name=l46 lab=flag}
N 920 330 920 350 {lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l47 lab=vss}
N 920 300 980 300 {lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l48 lab=vss}
T {drives one gate plus wiring} 830 362 0 0 0.2 0.2 {}
T {hysteresis leg} 1120 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=HW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=flag}
N 1220 270 1220 250 {lab=in}
C {lab_pin.sym} 1220 250 0 1 {name=l50 lab=in}
N 1220 330 1220 350 {lab=hd}
C {lab_pin.sym} 1220 350 0 1 {name=l51 lab=hd}
N 1220 300 1280 300 {lab=vss}
C {lab_pin.sym} 1280 300 0 1 {name=l52 lab=vss}
T {series switch, closed while flag high} 1130 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=HS l=18u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 450 0 0 {name=l53 lab=vbn}
N 1220 420 1220 400 {lab=hd}
C {lab_pin.sym} 1220 400 0 1 {name=l54 lab=hd}
N 1220 480 1220 500 {lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l55 lab=vss}
N 1220 450 1280 450 {lab=vss}
C {lab_pin.sym} 1280 450 0 1 {name=l56 lab=vss}
T {W/L = 1/18 of unit, IB/18 sink} 1130 512 0 0 0.2 0.2 {}
T {reference-good leg} 1420 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=RP l=33u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l71 lab=vss}
N 1520 -30 1520 -50 {lab=vdd}
C {lab_pin.sym} 1520 -50 0 1 {name=l72 lab=vdd}
N 1520 30 1520 50 {lab=lowref}
C {lab_pin.sym} 1520 50 0 1 {name=l73 lab=lowref}
N 1520 0 1580 0 {lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l74 lab=vdd}
T {own current, 33u long for a threshold near 1.5 uA at typ} 1430 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=RN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l75 lab=vdd}
N 1520 120 1520 100 {lab=lowref}
C {lab_pin.sym} 1520 100 0 1 {name=l76 lab=lowref}
N 1520 180 1520 200 {lab=copy}
C {lab_pin.sym} 1520 200 0 1 {name=l77 lab=copy}
N 1520 150 1580 150 {lab=vss}
C {lab_pin.sym} 1580 150 0 1 {name=l78 lab=vss}
T {cascode at vdd, keeps RC saturated near the threshold} 1430 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=RC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l79 lab=vbn}
N 1520 270 1520 250 {lab=copy}
C {lab_pin.sym} 1520 250 0 1 {name=l80 lab=copy}
N 1520 330 1520 350 {lab=vss}
C {lab_pin.sym} 1520 350 0 1 {name=l81 lab=vss}
N 1520 300 1580 300 {lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l82 lab=vss}
T {W/L = 1, unit copy of iref} 1430 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=RF l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l83 lab=lowref}
N 1820 270 1820 250 {lab=b}
C {lab_pin.sym} 1820 250 0 1 {name=l84 lab=b}
N 1820 330 1820 350 {lab=vss}
C {lab_pin.sym} 1820 350 0 1 {name=l85 lab=vss}
N 1820 300 1880 300 {lab=vss}
C {lab_pin.sym} 1880 300 0 1 {name=l86 lab=vss}
T {pulls b low and flag high while iref is low} 1730 362 0 0 0.2 0.2 {}
