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
C {iopin.sym} -480 80 0 0 {name=p4 lab=code0}
C {iopin.sym} -480 120 0 0 {name=p5 lab=code1}
C {iopin.sym} -480 160 0 0 {name=p6 lab=vmid}
C {iopin.sym} -480 200 0 0 {name=p7 lab=vbn}
C {iopin.sym} -480 240 0 0 {name=p8 lab=vbp}
C {iopin.sym} -480 320 0 0 {name=p10 lab=vcp}
C {iopin.sym} -480 360 0 0 {name=p11 lab=o1}
C {iopin.sym} -480 400 0 0 {name=p12 lab=o2p}
C {iopin.sym} -480 440 0 0 {name=p13 lab=o2n}
C {iopin.sym} -480 480 0 0 {name=p14 lab=gp}
C {iopin.sym} -480 520 0 0 {name=p15 lab=gn}
T {class-AB bias stack} -80 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=BT l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=vdd}
N 20 30 20 50 {lab=bn}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=bn}
N 20 0 80 0 {lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
T {IB/2 source into the stack} -70 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=BN l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=bn}
N 20 120 20 100 {lab=bn}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=bn}
N 20 180 20 200 {lab=vmid}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=vmid}
N 20 150 80 150 {lab=vmid}
C {lab_pin.sym} 80 150 0 1 {name=l8 lab=vmid}
T {as XFN for IB/2, isolated p-well} -70 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=BP l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=bp}
N 20 270 20 250 {lab=vmid}
C {lab_pin.sym} 20 250 0 1 {name=l10 lab=vmid}
N 20 330 20 350 {lab=bp}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=bp}
N 20 300 80 300 {lab=vmid}
C {lab_pin.sym} 80 300 0 1 {name=l12 lab=vmid}
T {as XFP for IB/2 quiescent} -70 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=BB l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l13 lab=vbn}
N 20 420 20 400 {lab=bp}
C {lab_pin.sym} 20 400 0 1 {name=l14 lab=bp}
N 20 480 20 500 {lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l15 lab=vss}
N 20 450 80 450 {lab=vss}
C {lab_pin.sym} 80 450 0 1 {name=l16 lab=vss}
T {IB/2 sink under the stack} -70 512 0 0 0.2 0.2 {}
T {input followers} 220 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=FN l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l17 lab=bn}
N 320 120 320 100 {lab=dp}
C {lab_pin.sym} 320 100 0 1 {name=l18 lab=dp}
N 320 180 320 200 {lab=in}
C {lab_pin.sym} 320 200 0 1 {name=l19 lab=in}
N 320 150 380 150 {lab=in}
C {lab_pin.sym} 380 150 0 1 {name=l20 lab=in}
T {wide and short, isolated p-well} 230 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=FP l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l21 lab=bp}
N 320 270 320 250 {lab=in}
C {lab_pin.sym} 320 250 0 1 {name=l22 lab=in}
N 320 330 320 350 {lab=dn}
C {lab_pin.sym} 320 350 0 1 {name=l23 lab=dn}
N 320 300 380 300 {lab=in}
C {lab_pin.sym} 380 300 0 1 {name=l24 lab=in}
T {wide and short, low input impedance} 230 362 0 0 0.2 0.2 {}
T {core diodes} 520 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=D10 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=gp}
N 620 -30 620 -50 {lab=vdd}
C {lab_pin.sym} 620 -50 0 1 {name=l26 lab=vdd}
N 620 30 620 50 {lab=dp}
C {lab_pin.sym} 620 50 0 1 {name=l27 lab=dp}
N 620 0 680 0 {lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=l28 lab=vdd}
T {core PMOS unit, one unit, low-voltage diode: gate gp through XPC from dp} 530 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=D11 l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l29 lab=gn}
N 620 420 620 400 {lab=dn}
C {lab_pin.sym} 620 400 0 1 {name=l30 lab=dn}
N 620 480 620 500 {lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l31 lab=vss}
N 620 450 680 450 {lab=vss}
C {lab_pin.sym} 680 450 0 1 {name=l32 lab=vss}
T {NMOS unit, 2u x 8u fingers, low-voltage diode: gate gn through XNC from dn} 530 512 0 0 0.2 0.2 {}
T {code legs} 820 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=L0P l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l33 lab=lg0p}
N 920 -30 920 -50 {lab=vdd}
C {lab_pin.sym} 920 -50 0 1 {name=l34 lab=vdd}
N 920 30 920 50 {lab=dp}
C {lab_pin.sym} 920 50 0 1 {name=l35 lab=dp}
N 920 0 980 0 {lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l36 lab=vdd}
T {x1 leg on code0, one unit} 830 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 0 0 0 {name=L1Pa l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1150 0 0 0 {name=l37 lab=lg1p}
N 1190 -30 1190 -50 {lab=vdd}
C {lab_pin.sym} 1190 -50 0 1 {name=l38 lab=vdd}
N 1190 30 1190 50 {lab=dp}
C {lab_pin.sym} 1190 50 0 1 {name=l39 lab=dp}
N 1190 0 1250 0 {lab=vdd}
C {lab_pin.sym} 1250 0 0 1 {name=l40 lab=vdd}
T {x2 leg on code1, one unit} 1100 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=L1Pb l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l41 lab=lg1p}
N 1460 -30 1460 -50 {lab=vdd}
C {lab_pin.sym} 1460 -50 0 1 {name=l42 lab=vdd}
N 1460 30 1460 50 {lab=dp}
C {lab_pin.sym} 1460 50 0 1 {name=l43 lab=dp}
N 1460 0 1520 0 {lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l44 lab=vdd}
T {x2 leg on code1, one unit} 1370 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 450 0 0 {name=L0N l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 450 0 0 {name=l45 lab=lg0n}
N 920 420 920 400 {lab=dn}
C {lab_pin.sym} 920 400 0 1 {name=l46 lab=dn}
N 920 480 920 500 {lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l47 lab=vss}
N 920 450 980 450 {lab=vss}
C {lab_pin.sym} 980 450 0 1 {name=l48 lab=vss}
T {x1 leg on code0, one NMOS unit} 830 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 450 0 0 {name=L1Na l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 450 0 0 {name=l49 lab=lg1n}
N 1190 420 1190 400 {lab=dn}
C {lab_pin.sym} 1190 400 0 1 {name=l50 lab=dn}
N 1190 480 1190 500 {lab=vss}
C {lab_pin.sym} 1190 500 0 1 {name=l51 lab=vss}
N 1190 450 1250 450 {lab=vss}
C {lab_pin.sym} 1250 450 0 1 {name=l52 lab=vss}
T {x2 leg on code1, one NMOS unit} 1100 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 450 0 0 {name=L1Nb l=8u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l53 lab=lg1n}
N 1460 420 1460 400 {lab=dn}
C {lab_pin.sym} 1460 400 0 1 {name=l54 lab=dn}
N 1460 480 1460 500 {lab=vss}
C {lab_pin.sym} 1460 500 0 1 {name=l55 lab=vss}
N 1460 450 1520 450 {lab=vss}
C {lab_pin.sym} 1520 450 0 1 {name=l56 lab=vss}
T {x2 leg on code1, one NMOS unit} 1370 512 0 0 0.2 0.2 {}
T {o1 output leg} 1720 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=O1P l=2u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l57 lab=gp}
N 1820 -30 1820 -50 {lab=vdd}
C {lab_pin.sym} 1820 -50 0 1 {name=l58 lab=vdd}
N 1820 30 1820 50 {lab=o1p}
C {lab_pin.sym} 1820 50 0 1 {name=l59 lab=o1p}
N 1820 0 1880 0 {lab=vdd}
C {lab_pin.sym} 1880 0 0 1 {name=l60 lab=vdd}
T {2k x, five half-unit fingers} 1730 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 150 0 0 {name=O1CP l=1u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l61 lab=vcp}
N 1820 120 1820 100 {lab=o1p}
C {lab_pin.sym} 1820 100 0 1 {name=l62 lab=o1p}
N 1820 180 1820 200 {lab=o1}
C {lab_pin.sym} 1820 200 0 1 {name=l63 lab=o1}
N 1820 150 1880 150 {lab=vdd}
C {lab_pin.sym} 1880 150 0 1 {name=l64 lab=vdd}
T {cascode keeps VSD near diode} 1730 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 450 0 0 {name=O1N l=8u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 450 0 0 {name=l65 lab=gn}
N 1820 420 1820 400 {lab=o1}
C {lab_pin.sym} 1820 400 0 1 {name=l66 lab=o1}
N 1820 480 1820 500 {lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l67 lab=vss}
N 1820 450 1880 450 {lab=vss}
C {lab_pin.sym} 1880 450 0 1 {name=l68 lab=vss}
T {2k x, five NMOS fingers} 1730 512 0 0 0.2 0.2 {}
T {o2 output leg} 2320 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=O2P l=2u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l69 lab=gp}
N 2420 -30 2420 -50 {lab=vdd}
C {lab_pin.sym} 2420 -50 0 1 {name=l70 lab=vdd}
N 2420 30 2420 50 {lab=o2q}
C {lab_pin.sym} 2420 50 0 1 {name=l71 lab=o2q}
N 2420 0 2480 0 {lab=vdd}
C {lab_pin.sym} 2480 0 0 1 {name=l72 lab=vdd}
T {2k x, five half-unit fingers} 2330 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 150 0 0 {name=O2CP l=1u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 150 0 0 {name=l73 lab=vcp}
N 2420 120 2420 100 {lab=o2q}
C {lab_pin.sym} 2420 100 0 1 {name=l74 lab=o2q}
N 2420 180 2420 200 {lab=o2p}
C {lab_pin.sym} 2420 200 0 1 {name=l75 lab=o2p}
N 2420 150 2480 150 {lab=vdd}
C {lab_pin.sym} 2480 150 0 1 {name=l76 lab=vdd}
T {cascode keeps VSD near diode} 2330 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 450 0 0 {name=O2N l=8u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 450 0 0 {name=l77 lab=gn}
N 2420 420 2420 400 {lab=o2n}
C {lab_pin.sym} 2420 400 0 1 {name=l78 lab=o2n}
N 2420 480 2420 500 {lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l79 lab=vss}
N 2420 450 2480 450 {lab=vss}
C {lab_pin.sym} 2480 450 0 1 {name=l80 lab=vss}
T {2k x, five NMOS fingers, trip sigma} 2330 512 0 0 0.2 0.2 {}
T {gate path switches} -80 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=S0PN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l81 lab=c0}
N 20 770 20 750 {lab=gp}
C {lab_pin.sym} 20 750 0 1 {name=l82 lab=gp}
N 20 830 20 850 {lab=lg0p}
C {lab_pin.sym} 20 850 0 1 {name=l83 lab=lg0p}
N 20 800 80 800 {lab=vss}
C {lab_pin.sym} 80 800 0 1 {name=l84 lab=vss}
T {minimum hv switch, no DC current} -70 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 800 0 0 {name=S0PP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 250 800 0 0 {name=l85 lab=c0b}
N 290 770 290 750 {lab=lg0p}
C {lab_pin.sym} 290 750 0 1 {name=l86 lab=lg0p}
N 290 830 290 850 {lab=gp}
C {lab_pin.sym} 290 850 0 1 {name=l87 lab=gp}
N 290 800 350 800 {lab=vdd}
C {lab_pin.sym} 350 800 0 1 {name=l88 lab=vdd}
T {minimum hv switch, no DC current} 200 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 800 0 0 {name=S0PO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 800 0 0 {name=l89 lab=c0}
N 560 770 560 750 {lab=vdd}
C {lab_pin.sym} 560 750 0 1 {name=l90 lab=vdd}
N 560 830 560 850 {lab=lg0p}
C {lab_pin.sym} 560 850 0 1 {name=l91 lab=lg0p}
N 560 800 620 800 {lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l92 lab=vdd}
T {minimum hv pull-off, no DC current} 470 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 950 0 0 {name=S1PN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 950 0 0 {name=l93 lab=c1}
N 20 920 20 900 {lab=gp}
C {lab_pin.sym} 20 900 0 1 {name=l94 lab=gp}
N 20 980 20 1000 {lab=lg1p}
C {lab_pin.sym} 20 1000 0 1 {name=l95 lab=lg1p}
N 20 950 80 950 {lab=vss}
C {lab_pin.sym} 80 950 0 1 {name=l96 lab=vss}
T {minimum hv switch, no DC current} -70 1012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 950 0 0 {name=S1PP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 250 950 0 0 {name=l97 lab=c1b}
N 290 920 290 900 {lab=lg1p}
C {lab_pin.sym} 290 900 0 1 {name=l98 lab=lg1p}
N 290 980 290 1000 {lab=gp}
C {lab_pin.sym} 290 1000 0 1 {name=l99 lab=gp}
N 290 950 350 950 {lab=vdd}
C {lab_pin.sym} 350 950 0 1 {name=l100 lab=vdd}
T {minimum hv switch, no DC current} 200 1012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 950 0 0 {name=S1PO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 950 0 0 {name=l101 lab=c1}
N 560 920 560 900 {lab=vdd}
C {lab_pin.sym} 560 900 0 1 {name=l102 lab=vdd}
N 560 980 560 1000 {lab=lg1p}
C {lab_pin.sym} 560 1000 0 1 {name=l103 lab=lg1p}
N 560 950 620 950 {lab=vdd}
C {lab_pin.sym} 620 950 0 1 {name=l104 lab=vdd}
T {minimum hv pull-off, no DC current} 470 1012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=S0NN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l105 lab=c0}
N 20 1070 20 1050 {lab=gn}
C {lab_pin.sym} 20 1050 0 1 {name=l106 lab=gn}
N 20 1130 20 1150 {lab=lg0n}
C {lab_pin.sym} 20 1150 0 1 {name=l107 lab=lg0n}
N 20 1100 80 1100 {lab=vss}
C {lab_pin.sym} 80 1100 0 1 {name=l108 lab=vss}
T {minimum hv switch, no DC current} -70 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 1100 0 0 {name=S0NP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 250 1100 0 0 {name=l109 lab=c0b}
N 290 1070 290 1050 {lab=lg0n}
C {lab_pin.sym} 290 1050 0 1 {name=l110 lab=lg0n}
N 290 1130 290 1150 {lab=gn}
C {lab_pin.sym} 290 1150 0 1 {name=l111 lab=gn}
N 290 1100 350 1100 {lab=vdd}
C {lab_pin.sym} 350 1100 0 1 {name=l112 lab=vdd}
T {minimum hv switch, no DC current} 200 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1100 0 0 {name=S0NO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1100 0 0 {name=l113 lab=c0b}
N 560 1070 560 1050 {lab=lg0n}
C {lab_pin.sym} 560 1050 0 1 {name=l114 lab=lg0n}
N 560 1130 560 1150 {lab=vss}
C {lab_pin.sym} 560 1150 0 1 {name=l115 lab=vss}
N 560 1100 620 1100 {lab=vss}
C {lab_pin.sym} 620 1100 0 1 {name=l116 lab=vss}
T {minimum hv pull-off, no DC current} 470 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1250 0 0 {name=S1NN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1250 0 0 {name=l117 lab=c1}
N 20 1220 20 1200 {lab=gn}
C {lab_pin.sym} 20 1200 0 1 {name=l118 lab=gn}
N 20 1280 20 1300 {lab=lg1n}
C {lab_pin.sym} 20 1300 0 1 {name=l119 lab=lg1n}
N 20 1250 80 1250 {lab=vss}
C {lab_pin.sym} 80 1250 0 1 {name=l120 lab=vss}
T {minimum hv switch, no DC current} -70 1312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 1250 0 0 {name=S1NP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 250 1250 0 0 {name=l121 lab=c1b}
N 290 1220 290 1200 {lab=lg1n}
C {lab_pin.sym} 290 1200 0 1 {name=l122 lab=lg1n}
N 290 1280 290 1300 {lab=gn}
C {lab_pin.sym} 290 1300 0 1 {name=l123 lab=gn}
N 290 1250 350 1250 {lab=vdd}
C {lab_pin.sym} 350 1250 0 1 {name=l124 lab=vdd}
T {minimum hv switch, no DC current} 200 1312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1250 0 0 {name=S1NO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1250 0 0 {name=l125 lab=c1b}
N 560 1220 560 1200 {lab=lg1n}
C {lab_pin.sym} 560 1200 0 1 {name=l126 lab=lg1n}
N 560 1280 560 1300 {lab=vss}
C {lab_pin.sym} 560 1300 0 1 {name=l127 lab=vss}
N 560 1250 620 1250 {lab=vss}
C {lab_pin.sym} 620 1250 0 1 {name=l128 lab=vss}
T {minimum hv pull-off, no DC current} 470 1312 0 0 0.2 0.2 {}
T {code inverters} 820 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=I0AP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l129 lab=code0}
N 920 770 920 750 {lab=vdd}
C {lab_pin.sym} 920 750 0 1 {name=l130 lab=vdd}
N 920 830 920 850 {lab=c0b}
C {lab_pin.sym} 920 850 0 1 {name=l131 lab=c0b}
N 920 800 980 800 {lab=vdd}
C {lab_pin.sym} 980 800 0 1 {name=l132 lab=vdd}
T {minimum hv inverter} 830 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 800 0 0 {name=I0BP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1150 800 0 0 {name=l133 lab=c0b}
N 1190 770 1190 750 {lab=vdd}
C {lab_pin.sym} 1190 750 0 1 {name=l134 lab=vdd}
N 1190 830 1190 850 {lab=c0}
C {lab_pin.sym} 1190 850 0 1 {name=l135 lab=c0}
N 1190 800 1250 800 {lab=vdd}
C {lab_pin.sym} 1250 800 0 1 {name=l136 lab=vdd}
T {second stage, c0 follows code0} 1100 862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 950 0 0 {name=I0AN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 950 0 0 {name=l137 lab=code0}
N 920 920 920 900 {lab=c0b}
C {lab_pin.sym} 920 900 0 1 {name=l138 lab=c0b}
N 920 980 920 1000 {lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l139 lab=vss}
N 920 950 980 950 {lab=vss}
C {lab_pin.sym} 980 950 0 1 {name=l140 lab=vss}
T {minimum hv inverter} 830 1012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 950 0 0 {name=I0BN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 950 0 0 {name=l141 lab=c0b}
N 1190 920 1190 900 {lab=c0}
C {lab_pin.sym} 1190 900 0 1 {name=l142 lab=c0}
N 1190 980 1190 1000 {lab=vss}
C {lab_pin.sym} 1190 1000 0 1 {name=l143 lab=vss}
N 1190 950 1250 950 {lab=vss}
C {lab_pin.sym} 1250 950 0 1 {name=l144 lab=vss}
T {second stage, c0 follows code0} 1100 1012 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1100 0 0 {name=I1AP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1100 0 0 {name=l145 lab=code1}
N 920 1070 920 1050 {lab=vdd}
C {lab_pin.sym} 920 1050 0 1 {name=l146 lab=vdd}
N 920 1130 920 1150 {lab=c1b}
C {lab_pin.sym} 920 1150 0 1 {name=l147 lab=c1b}
N 920 1100 980 1100 {lab=vdd}
C {lab_pin.sym} 980 1100 0 1 {name=l148 lab=vdd}
T {minimum hv inverter} 830 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 1100 0 0 {name=I1BP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1150 1100 0 0 {name=l149 lab=c1b}
N 1190 1070 1190 1050 {lab=vdd}
C {lab_pin.sym} 1190 1050 0 1 {name=l150 lab=vdd}
N 1190 1130 1190 1150 {lab=c1}
C {lab_pin.sym} 1190 1150 0 1 {name=l151 lab=c1}
N 1190 1100 1250 1100 {lab=vdd}
C {lab_pin.sym} 1250 1100 0 1 {name=l152 lab=vdd}
T {second stage, c1 follows code1} 1100 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1250 0 0 {name=I1AN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l153 lab=code1}
N 920 1220 920 1200 {lab=c1b}
C {lab_pin.sym} 920 1200 0 1 {name=l154 lab=c1b}
N 920 1280 920 1300 {lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=l155 lab=vss}
N 920 1250 980 1250 {lab=vss}
C {lab_pin.sym} 980 1250 0 1 {name=l156 lab=vss}
T {minimum hv inverter} 830 1312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 1250 0 0 {name=I1BN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 1250 0 0 {name=l157 lab=c1b}
N 1190 1220 1190 1200 {lab=c1}
C {lab_pin.sym} 1190 1200 0 1 {name=l158 lab=c1}
N 1190 1280 1190 1300 {lab=vss}
C {lab_pin.sym} 1190 1300 0 1 {name=l159 lab=vss}
N 1190 1250 1250 1250 {lab=vss}
C {lab_pin.sym} 1250 1250 0 1 {name=l160 lab=vss}
T {second stage, c1 follows code1} 1100 1312 0 0 0.2 0.2 {}
T {low-voltage diode of the NMOS units: dn = gn - (VGS of XNC - Ib RN), Ib = IB/10} 2900 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=NB l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l301 lab=vbp}
N 3020 -30 3020 -50 {lab=vdd}
C {lab_pin.sym} 3020 -50 0 1 {name=l302 lab=vdd}
N 3020 30 3020 50 {lab=nv}
C {lab_pin.sym} 3020 50 0 1 {name=l303 lab=nv}
N 3020 0 3080 0 {lab=vdd}
C {lab_pin.sym} 3080 0 0 1 {name=l304 lab=vdd}
T {Ib = IB/10 into nv, through RN and XNC into the units} 2930 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 150 0 0 {name=NC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 150 0 0 {name=l305 lab=nv}
N 3020 120 3020 100 {lab=gn}
C {lab_pin.sym} 3020 100 0 1 {name=l306 lab=gn}
N 3020 180 3020 200 {lab=dn}
C {lab_pin.sym} 3020 200 0 1 {name=l307 lab=dn}
N 3020 150 3080 150 {lab=vss}
C {lab_pin.sym} 3080 150 0 1 {name=l308 lab=vss}
T {wide follower, body on vss; its VGS falls with temperature as the units need} 2930 212 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3250 0 0 0 {name=RN1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3250 -30 3250 -50 {lab=nv}
C {lab_pin.sym} 3250 -50 0 1 {name=l309 lab=nv}
N 3250 30 3250 50 {lab=rn1}
C {lab_pin.sym} 3250 50 0 1 {name=l310 lab=rn1}
T {shift Ib RN, RN 16 x 50u of RN} 3180 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=RN2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3400 -30 3400 -50 {lab=rn1}
C {lab_pin.sym} 3400 -50 0 1 {name=l311 lab=rn1}
N 3400 30 3400 50 {lab=rn2}
C {lab_pin.sym} 3400 50 0 1 {name=l312 lab=rn2}
T {shift Ib RN, one part of RN} 3330 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3550 0 0 0 {name=RN3 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3550 -30 3550 -50 {lab=rn2}
C {lab_pin.sym} 3550 -50 0 1 {name=l313 lab=rn2}
N 3550 30 3550 50 {lab=rn3}
C {lab_pin.sym} 3550 50 0 1 {name=l314 lab=rn3}
T {shift Ib RN, one part of RN} 3480 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 0 0 0 {name=RN4 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3700 -30 3700 -50 {lab=rn3}
C {lab_pin.sym} 3700 -50 0 1 {name=l315 lab=rn3}
N 3700 30 3700 50 {lab=rn4}
C {lab_pin.sym} 3700 50 0 1 {name=l316 lab=rn4}
T {shift Ib RN, one part of RN} 3630 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3850 0 0 0 {name=RN5 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3850 -30 3850 -50 {lab=rn4}
C {lab_pin.sym} 3850 -50 0 1 {name=l317 lab=rn4}
N 3850 30 3850 50 {lab=rn5}
C {lab_pin.sym} 3850 50 0 1 {name=l318 lab=rn5}
T {shift Ib RN, one part of RN} 3780 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 0 0 0 {name=RN6 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4000 -30 4000 -50 {lab=rn5}
C {lab_pin.sym} 4000 -50 0 1 {name=l319 lab=rn5}
N 4000 30 4000 50 {lab=rn6}
C {lab_pin.sym} 4000 50 0 1 {name=l320 lab=rn6}
T {shift Ib RN, one part of RN} 3930 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4150 0 0 0 {name=RN7 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4150 -30 4150 -50 {lab=rn6}
C {lab_pin.sym} 4150 -50 0 1 {name=l321 lab=rn6}
N 4150 30 4150 50 {lab=rn7}
C {lab_pin.sym} 4150 50 0 1 {name=l322 lab=rn7}
T {shift Ib RN, one part of RN} 4080 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4300 0 0 0 {name=RN8 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4300 -30 4300 -50 {lab=rn7}
C {lab_pin.sym} 4300 -50 0 1 {name=l323 lab=rn7}
N 4300 30 4300 50 {lab=rn8}
C {lab_pin.sym} 4300 50 0 1 {name=l324 lab=rn8}
T {shift Ib RN, one part of RN} 4230 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4450 0 0 0 {name=RN9 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4450 -30 4450 -50 {lab=rn8}
C {lab_pin.sym} 4450 -50 0 1 {name=l325 lab=rn8}
N 4450 30 4450 50 {lab=rn9}
C {lab_pin.sym} 4450 50 0 1 {name=l326 lab=rn9}
T {shift Ib RN, one part of RN} 4380 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 0 0 0 {name=RN10 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4600 -30 4600 -50 {lab=rn9}
C {lab_pin.sym} 4600 -50 0 1 {name=l327 lab=rn9}
N 4600 30 4600 50 {lab=rn10}
C {lab_pin.sym} 4600 50 0 1 {name=l328 lab=rn10}
T {shift Ib RN, one part of RN} 4530 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4750 0 0 0 {name=RN11 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4750 -30 4750 -50 {lab=rn10}
C {lab_pin.sym} 4750 -50 0 1 {name=l329 lab=rn10}
N 4750 30 4750 50 {lab=rn11}
C {lab_pin.sym} 4750 50 0 1 {name=l330 lab=rn11}
T {shift Ib RN, one part of RN} 4680 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4900 0 0 0 {name=RN12 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4900 -30 4900 -50 {lab=rn11}
C {lab_pin.sym} 4900 -50 0 1 {name=l331 lab=rn11}
N 4900 30 4900 50 {lab=rn12}
C {lab_pin.sym} 4900 50 0 1 {name=l332 lab=rn12}
T {shift Ib RN, one part of RN} 4830 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5050 0 0 0 {name=RN13 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5050 -30 5050 -50 {lab=rn12}
C {lab_pin.sym} 5050 -50 0 1 {name=l333 lab=rn12}
N 5050 30 5050 50 {lab=rn13}
C {lab_pin.sym} 5050 50 0 1 {name=l334 lab=rn13}
T {shift Ib RN, one part of RN} 4980 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5200 0 0 0 {name=RN14 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5200 -30 5200 -50 {lab=rn13}
C {lab_pin.sym} 5200 -50 0 1 {name=l335 lab=rn13}
N 5200 30 5200 50 {lab=rn14}
C {lab_pin.sym} 5200 50 0 1 {name=l336 lab=rn14}
T {shift Ib RN, one part of RN} 5130 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5350 0 0 0 {name=RN15 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5350 -30 5350 -50 {lab=rn14}
C {lab_pin.sym} 5350 -50 0 1 {name=l337 lab=rn14}
N 5350 30 5350 50 {lab=rn15}
C {lab_pin.sym} 5350 50 0 1 {name=l338 lab=rn15}
T {shift Ib RN, one part of RN} 5280 62 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5500 0 0 0 {name=RN16 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5500 -30 5500 -50 {lab=rn15}
C {lab_pin.sym} 5500 -50 0 1 {name=l339 lab=rn15}
N 5500 30 5500 50 {lab=gn}
C {lab_pin.sym} 5500 50 0 1 {name=l340 lab=gn}
T {shift Ib RN, one part of RN} 5430 62 0 0 0.2 0.2 {}
T {low-voltage diode of the PMOS units: dp = gp + (VSG of XPC - Ib RP)} 2900 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 650 0 0 {name=PB l=40u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 650 0 0 {name=l341 lab=vbn}
N 3020 620 3020 600 {lab=pv}
C {lab_pin.sym} 3020 600 0 1 {name=l342 lab=pv}
N 3020 680 3020 700 {lab=vss}
C {lab_pin.sym} 3020 700 0 1 {name=l343 lab=vss}
N 3020 650 3080 650 {lab=vss}
C {lab_pin.sym} 3080 650 0 1 {name=l344 lab=vss}
T {Ib = IB/10 out of pv} 2930 712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 500 0 0 {name=PC l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 500 0 0 {name=l345 lab=pv}
N 3020 470 3020 450 {lab=dp}
C {lab_pin.sym} 3020 450 0 1 {name=l346 lab=dp}
N 3020 530 3020 550 {lab=gp}
C {lab_pin.sym} 3020 550 0 1 {name=l347 lab=gp}
N 3020 500 3080 500 {lab=vdd}
C {lab_pin.sym} 3080 500 0 1 {name=l348 lab=vdd}
T {wide follower, body on vdd} 2930 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3250 500 0 0 {name=RP1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3250 470 3250 450 {lab=gp}
C {lab_pin.sym} 3250 450 0 1 {name=l349 lab=gp}
N 3250 530 3250 550 {lab=rp1}
C {lab_pin.sym} 3250 550 0 1 {name=l350 lab=rp1}
T {shift Ib RP, RP 16 x 50u of RP} 3180 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 500 0 0 {name=RP2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3400 470 3400 450 {lab=rp1}
C {lab_pin.sym} 3400 450 0 1 {name=l351 lab=rp1}
N 3400 530 3400 550 {lab=rp2}
C {lab_pin.sym} 3400 550 0 1 {name=l352 lab=rp2}
T {shift Ib RP, one part of RP} 3330 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3550 500 0 0 {name=RP3 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3550 470 3550 450 {lab=rp2}
C {lab_pin.sym} 3550 450 0 1 {name=l353 lab=rp2}
N 3550 530 3550 550 {lab=rp3}
C {lab_pin.sym} 3550 550 0 1 {name=l354 lab=rp3}
T {shift Ib RP, one part of RP} 3480 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 500 0 0 {name=RP4 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3700 470 3700 450 {lab=rp3}
C {lab_pin.sym} 3700 450 0 1 {name=l355 lab=rp3}
N 3700 530 3700 550 {lab=rp4}
C {lab_pin.sym} 3700 550 0 1 {name=l356 lab=rp4}
T {shift Ib RP, one part of RP} 3630 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3850 500 0 0 {name=RP5 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3850 470 3850 450 {lab=rp4}
C {lab_pin.sym} 3850 450 0 1 {name=l357 lab=rp4}
N 3850 530 3850 550 {lab=rp5}
C {lab_pin.sym} 3850 550 0 1 {name=l358 lab=rp5}
T {shift Ib RP, one part of RP} 3780 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 500 0 0 {name=RP6 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4000 470 4000 450 {lab=rp5}
C {lab_pin.sym} 4000 450 0 1 {name=l359 lab=rp5}
N 4000 530 4000 550 {lab=rp6}
C {lab_pin.sym} 4000 550 0 1 {name=l360 lab=rp6}
T {shift Ib RP, one part of RP} 3930 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4150 500 0 0 {name=RP7 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4150 470 4150 450 {lab=rp6}
C {lab_pin.sym} 4150 450 0 1 {name=l361 lab=rp6}
N 4150 530 4150 550 {lab=rp7}
C {lab_pin.sym} 4150 550 0 1 {name=l362 lab=rp7}
T {shift Ib RP, one part of RP} 4080 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4300 500 0 0 {name=RP8 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4300 470 4300 450 {lab=rp7}
C {lab_pin.sym} 4300 450 0 1 {name=l363 lab=rp7}
N 4300 530 4300 550 {lab=rp8}
C {lab_pin.sym} 4300 550 0 1 {name=l364 lab=rp8}
T {shift Ib RP, one part of RP} 4230 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4450 500 0 0 {name=RP9 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4450 470 4450 450 {lab=rp8}
C {lab_pin.sym} 4450 450 0 1 {name=l365 lab=rp8}
N 4450 530 4450 550 {lab=rp9}
C {lab_pin.sym} 4450 550 0 1 {name=l366 lab=rp9}
T {shift Ib RP, one part of RP} 4380 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 500 0 0 {name=RP10 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4600 470 4600 450 {lab=rp9}
C {lab_pin.sym} 4600 450 0 1 {name=l367 lab=rp9}
N 4600 530 4600 550 {lab=rp10}
C {lab_pin.sym} 4600 550 0 1 {name=l368 lab=rp10}
T {shift Ib RP, one part of RP} 4530 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4750 500 0 0 {name=RP11 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4750 470 4750 450 {lab=rp10}
C {lab_pin.sym} 4750 450 0 1 {name=l369 lab=rp10}
N 4750 530 4750 550 {lab=rp11}
C {lab_pin.sym} 4750 550 0 1 {name=l370 lab=rp11}
T {shift Ib RP, one part of RP} 4680 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4900 500 0 0 {name=RP12 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4900 470 4900 450 {lab=rp11}
C {lab_pin.sym} 4900 450 0 1 {name=l371 lab=rp11}
N 4900 530 4900 550 {lab=rp12}
C {lab_pin.sym} 4900 550 0 1 {name=l372 lab=rp12}
T {shift Ib RP, one part of RP} 4830 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5050 500 0 0 {name=RP13 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5050 470 5050 450 {lab=rp12}
C {lab_pin.sym} 5050 450 0 1 {name=l373 lab=rp12}
N 5050 530 5050 550 {lab=rp13}
C {lab_pin.sym} 5050 550 0 1 {name=l374 lab=rp13}
T {shift Ib RP, one part of RP} 4980 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5200 500 0 0 {name=RP14 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5200 470 5200 450 {lab=rp13}
C {lab_pin.sym} 5200 450 0 1 {name=l375 lab=rp13}
N 5200 530 5200 550 {lab=rp14}
C {lab_pin.sym} 5200 550 0 1 {name=l376 lab=rp14}
T {shift Ib RP, one part of RP} 5130 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5350 500 0 0 {name=RP15 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5350 470 5350 450 {lab=rp14}
C {lab_pin.sym} 5350 450 0 1 {name=l377 lab=rp14}
N 5350 530 5350 550 {lab=rp15}
C {lab_pin.sym} 5350 550 0 1 {name=l378 lab=rp15}
T {shift Ib RP, one part of RP} 5280 562 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5500 500 0 0 {name=RP16 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
N 5500 470 5500 450 {lab=rp15}
C {lab_pin.sym} 5500 450 0 1 {name=l379 lab=rp15}
N 5500 530 5500 550 {lab=pv}
C {lab_pin.sym} 5500 550 0 1 {name=l380 lab=pv}
T {shift Ib RP, one part of RP} 5430 562 0 0 0.2 0.2 {}
