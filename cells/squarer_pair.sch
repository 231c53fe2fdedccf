v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by cells/draft/type_squarer_pair.py} -500 -220 0 0 0.25 0.25 {}
T {cell ports} -500 -120 0 0 0.3 0.3 {}
C {iopin.sym} -480 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -480 0 0 0 {name=p2 lab=vss}
C {iopin.sym} -480 40 0 0 {name=p3 lab=vbn}
C {iopin.sym} -480 80 0 0 {name=p4 lab=vbp}
C {iopin.sym} -480 120 0 0 {name=p5 lab=es}
C {iopin.sym} -480 160 0 0 {name=p6 lab=ed}
C {iopin.sym} -480 200 0 0 {name=p7 lab=d3s}
C {iopin.sym} -480 240 0 0 {name=p8 lab=d3d}
T {shared M1 and s1 feed} -80 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=F1 l=1u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=s1}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=vdd}
N 20 30 20 50 {lab=s1}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=s1}
N 20 0 80 0 {lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
T {wide, drop near VT at 20 to 60 uA} -70 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=M1 l=2u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=g1}
N 270 -30 270 -50 {lab=s1}
C {lab_pin.sym} 270 -50 0 1 {name=l6 lab=s1}
N 270 30 270 50 {lab=g1}
C {lab_pin.sym} 270 50 0 1 {name=l7 lab=g1}
N 270 0 330 0 {lab=s1}
C {lab_pin.sym} 330 0 0 1 {name=l8 lab=s1}
T {k^2 wider than at IB, Vov stays near 0.3 V} 180 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=N1 l=10u w=15.625u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=vbn}
N 520 -30 520 -50 {lab=g1}
C {lab_pin.sym} 520 -50 0 1 {name=l10 lab=g1}
N 520 30 520 50 {lab=vss}
C {lab_pin.sym} 520 50 0 1 {name=l11 lab=vss}
N 520 0 580 0 {lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=vss}
T {loop bias 25/16 IB, plain sink} 430 62 0 0 0.2 0.2 {}
T {sum loop} -80 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Bs l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=f2s}
N 20 270 20 250 {lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=vdd}
N 20 330 20 350 {lab=f2s}
C {lab_pin.sym} 20 350 0 1 {name=l15 lab=f2s}
N 20 300 80 300 {lab=vdd}
C {lab_pin.sym} 80 300 0 1 {name=l16 lab=vdd}
T {1:4 feed mirror diode} -70 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 300 0 0 {name=F2s l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 300 0 0 {name=l17 lab=f2s}
N 270 270 270 250 {lab=vdd}
C {lab_pin.sym} 270 250 0 1 {name=l18 lab=vdd}
N 270 330 270 350 {lab=s2s}
C {lab_pin.sym} 270 350 0 1 {name=l19 lab=s2s}
N 270 300 330 300 {lab=vdd}
C {lab_pin.sym} 330 300 0 1 {name=l20 lab=vdd}
T {1:4 feed mirror into s2} 180 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=Ws l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l21 lab=vss}
N 520 270 520 250 {lab=s2s}
C {lab_pin.sym} 520 250 0 1 {name=l22 lab=s2s}
N 520 330 520 350 {lab=vss}
C {lab_pin.sym} 520 350 0 1 {name=l23 lab=vss}
N 520 300 580 300 {lab=s2s}
C {lab_pin.sym} 580 300 0 1 {name=l24 lab=s2s}
T {long bleed holds phase margin near I3 = 0} 430 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 300 0 0 {name=As l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 300 0 0 {name=l25 lab=es}
N 770 270 770 250 {lab=f2s}
C {lab_pin.sym} 770 250 0 1 {name=l26 lab=f2s}
N 770 330 770 350 {lab=vss}
C {lab_pin.sym} 770 350 0 1 {name=l27 lab=vss}
N 770 300 830 300 {lab=vss}
C {lab_pin.sym} 830 300 0 1 {name=l28 lab=vss}
T {error amp into feed current} 680 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=M2s l=2u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l29 lab=g2s}
N 20 420 20 400 {lab=s2s}
C {lab_pin.sym} 20 400 0 1 {name=l30 lab=s2s}
N 20 480 20 500 {lab=g2s}
C {lab_pin.sym} 20 500 0 1 {name=l31 lab=g2s}
N 20 450 80 450 {lab=s2s}
C {lab_pin.sym} 80 450 0 1 {name=l32 lab=s2s}
T {own M2 so each loop sets I3} -70 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 450 0 0 {name=M3s l=2u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 450 0 0 {name=l33 lab=g1}
N 270 420 270 400 {lab=s2s}
C {lab_pin.sym} 270 400 0 1 {name=l34 lab=s2s}
N 270 480 270 500 {lab=d3s}
C {lab_pin.sym} 270 500 0 1 {name=l35 lab=d3s}
N 270 450 330 450 {lab=s2s}
C {lab_pin.sym} 330 450 0 1 {name=l36 lab=s2s}
T {same size as M1 and M2} 180 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 450 0 0 {name=M4s l=2u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l37 lab=g2s}
N 520 420 520 400 {lab=s1}
C {lab_pin.sym} 520 400 0 1 {name=l38 lab=s1}
N 520 480 520 500 {lab=es}
C {lab_pin.sym} 520 500 0 1 {name=l39 lab=es}
N 520 450 580 450 {lab=s1}
C {lab_pin.sym} 580 450 0 1 {name=l40 lab=s1}
T {same size as M1 and M2} 430 512 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 450 0 0 {name=Cs model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
N 750 420 750 400 {lab=es}
C {lab_pin.sym} 750 400 0 1 {name=l41 lab=es}
N 750 480 750 500 {lab=vss}
C {lab_pin.sym} 750 500 0 1 {name=l42 lab=vss}
T {dominant pole on error node} 680 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=N2s l=10u w=15.625u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l43 lab=vbn}
N 20 570 20 550 {lab=g2s}
C {lab_pin.sym} 20 550 0 1 {name=l44 lab=g2s}
N 20 630 20 650 {lab=vss}
C {lab_pin.sym} 20 650 0 1 {name=l45 lab=vss}
N 20 600 80 600 {lab=vss}
C {lab_pin.sym} 80 600 0 1 {name=l46 lab=vss}
T {loop bias 25/16 IB, plain sink} -70 662 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 600 0 0 {name=D3s l=4u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 600 0 0 {name=l47 lab=d3s}
N 270 570 270 550 {lab=d3s}
C {lab_pin.sym} 270 550 0 1 {name=l48 lab=d3s}
N 270 630 270 650 {lab=vss}
C {lab_pin.sym} 270 650 0 1 {name=l49 lab=vss}
N 270 600 330 600 {lab=vss}
C {lab_pin.sym} 330 600 0 1 {name=l50 lab=vss}
T {W/L = 6.25, 5 fingers for fifth copies} 180 662 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=C3s l=4u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l51 lab=d3s}
N 520 570 520 550 {lab=es}
C {lab_pin.sym} 520 550 0 1 {name=l52 lab=es}
N 520 630 520 650 {lab=vss}
C {lab_pin.sym} 520 650 0 1 {name=l53 lab=vss}
N 520 600 580 600 {lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l54 lab=vss}
T {I3 copy, so I4 - I3 = 2k x} 430 662 0 0 0.2 0.2 {}
T {difference loop} -80 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=Bd l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l55 lab=f2d}
N 20 870 20 850 {lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l56 lab=vdd}
N 20 930 20 950 {lab=f2d}
C {lab_pin.sym} 20 950 0 1 {name=l57 lab=f2d}
N 20 900 80 900 {lab=vdd}
C {lab_pin.sym} 80 900 0 1 {name=l58 lab=vdd}
T {1:4 feed mirror diode} -70 962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 900 0 0 {name=F2d l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 900 0 0 {name=l59 lab=f2d}
N 270 870 270 850 {lab=vdd}
C {lab_pin.sym} 270 850 0 1 {name=l60 lab=vdd}
N 270 930 270 950 {lab=s2d}
C {lab_pin.sym} 270 950 0 1 {name=l61 lab=s2d}
N 270 900 330 900 {lab=vdd}
C {lab_pin.sym} 330 900 0 1 {name=l62 lab=vdd}
T {1:4 feed mirror into s2} 180 962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 900 0 0 {name=Wd l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l63 lab=vss}
N 520 870 520 850 {lab=s2d}
C {lab_pin.sym} 520 850 0 1 {name=l64 lab=s2d}
N 520 930 520 950 {lab=vss}
C {lab_pin.sym} 520 950 0 1 {name=l65 lab=vss}
N 520 900 580 900 {lab=s2d}
C {lab_pin.sym} 580 900 0 1 {name=l66 lab=s2d}
T {long bleed holds phase margin near I3 = 0} 430 962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 900 0 0 {name=Ad l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 900 0 0 {name=l67 lab=ed}
N 770 870 770 850 {lab=f2d}
C {lab_pin.sym} 770 850 0 1 {name=l68 lab=f2d}
N 770 930 770 950 {lab=vss}
C {lab_pin.sym} 770 950 0 1 {name=l69 lab=vss}
N 770 900 830 900 {lab=vss}
C {lab_pin.sym} 830 900 0 1 {name=l70 lab=vss}
T {error amp into feed current} 680 962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1050 0 0 {name=M2d l=2u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1050 0 0 {name=l71 lab=g2d}
N 20 1020 20 1000 {lab=s2d}
C {lab_pin.sym} 20 1000 0 1 {name=l72 lab=s2d}
N 20 1080 20 1100 {lab=g2d}
C {lab_pin.sym} 20 1100 0 1 {name=l73 lab=g2d}
N 20 1050 80 1050 {lab=s2d}
C {lab_pin.sym} 80 1050 0 1 {name=l74 lab=s2d}
T {own M2 so each loop sets I3} -70 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1050 0 0 {name=M3d l=2u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1050 0 0 {name=l75 lab=g1}
N 270 1020 270 1000 {lab=s2d}
C {lab_pin.sym} 270 1000 0 1 {name=l76 lab=s2d}
N 270 1080 270 1100 {lab=d3d}
C {lab_pin.sym} 270 1100 0 1 {name=l77 lab=d3d}
N 270 1050 330 1050 {lab=s2d}
C {lab_pin.sym} 330 1050 0 1 {name=l78 lab=s2d}
T {same size as M1 and M2} 180 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1050 0 0 {name=M4d l=2u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1050 0 0 {name=l79 lab=g2d}
N 520 1020 520 1000 {lab=s1}
C {lab_pin.sym} 520 1000 0 1 {name=l80 lab=s1}
N 520 1080 520 1100 {lab=ed}
C {lab_pin.sym} 520 1100 0 1 {name=l81 lab=ed}
N 520 1050 580 1050 {lab=s1}
C {lab_pin.sym} 580 1050 0 1 {name=l82 lab=s1}
T {same size as M1 and M2} 430 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 1050 0 0 {name=Cd model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
N 750 1020 750 1000 {lab=ed}
C {lab_pin.sym} 750 1000 0 1 {name=l83 lab=ed}
N 750 1080 750 1100 {lab=vss}
C {lab_pin.sym} 750 1100 0 1 {name=l84 lab=vss}
T {dominant pole on error node} 680 1112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=N2d l=10u w=15.625u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l85 lab=vbn}
N 20 1170 20 1150 {lab=g2d}
C {lab_pin.sym} 20 1150 0 1 {name=l86 lab=g2d}
N 20 1230 20 1250 {lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=l87 lab=vss}
N 20 1200 80 1200 {lab=vss}
C {lab_pin.sym} 80 1200 0 1 {name=l88 lab=vss}
T {loop bias 25/16 IB, plain sink} -70 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1200 0 0 {name=D3d l=4u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1200 0 0 {name=l89 lab=d3d}
N 270 1170 270 1150 {lab=d3d}
C {lab_pin.sym} 270 1150 0 1 {name=l90 lab=d3d}
N 270 1230 270 1250 {lab=vss}
C {lab_pin.sym} 270 1250 0 1 {name=l91 lab=vss}
N 270 1200 330 1200 {lab=vss}
C {lab_pin.sym} 330 1200 0 1 {name=l92 lab=vss}
T {W/L = 6.25, 5 fingers for fifth copies} 180 1262 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1200 0 0 {name=C3d l=4u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l93 lab=d3d}
N 520 1170 520 1150 {lab=ed}
C {lab_pin.sym} 520 1150 0 1 {name=l94 lab=ed}
N 520 1230 520 1250 {lab=vss}
C {lab_pin.sym} 520 1250 0 1 {name=l95 lab=vss}
N 520 1200 580 1200 {lab=vss}
C {lab_pin.sym} 580 1200 0 1 {name=l96 lab=vss}
T {I3 copy, so I4 - I3 = 2k x} 430 1262 0 0 0.2 0.2 {}
T {wire load estimates} -80 1380 0 0 0.3 0.3 {}
C {capa.sym} 0 1500 0 0 {name=CW1 value=2f}
N 0 1470 0 1450 {lab=g1}
C {lab_pin.sym} 0 1450 0 1 {name=l97 lab=g1}
N 0 1530 0 1550 {lab=vss}
C {lab_pin.sym} 0 1550 0 1 {name=l98 lab=vss}
C {capa.sym} 140 1500 0 0 {name=CW2 value=2f}
N 140 1470 140 1450 {lab=s1}
C {lab_pin.sym} 140 1450 0 1 {name=l99 lab=s1}
N 140 1530 140 1550 {lab=vss}
C {lab_pin.sym} 140 1550 0 1 {name=l100 lab=vss}
C {capa.sym} 280 1500 0 0 {name=CW3 value=2f}
N 280 1470 280 1450 {lab=s2s}
C {lab_pin.sym} 280 1450 0 1 {name=l101 lab=s2s}
N 280 1530 280 1550 {lab=vss}
C {lab_pin.sym} 280 1550 0 1 {name=l102 lab=vss}
C {capa.sym} 420 1500 0 0 {name=CW4 value=2f}
N 420 1470 420 1450 {lab=g2s}
C {lab_pin.sym} 420 1450 0 1 {name=l103 lab=g2s}
N 420 1530 420 1550 {lab=vss}
C {lab_pin.sym} 420 1550 0 1 {name=l104 lab=vss}
C {capa.sym} 560 1500 0 0 {name=CW5 value=2f}
N 560 1470 560 1450 {lab=f2s}
C {lab_pin.sym} 560 1450 0 1 {name=l105 lab=f2s}
N 560 1530 560 1550 {lab=vss}
C {lab_pin.sym} 560 1550 0 1 {name=l106 lab=vss}
C {capa.sym} 700 1500 0 0 {name=CW6 value=2f}
N 700 1470 700 1450 {lab=s2d}
C {lab_pin.sym} 700 1450 0 1 {name=l107 lab=s2d}
N 700 1530 700 1550 {lab=vss}
C {lab_pin.sym} 700 1550 0 1 {name=l108 lab=vss}
C {capa.sym} 840 1500 0 0 {name=CW7 value=2f}
N 840 1470 840 1450 {lab=g2d}
C {lab_pin.sym} 840 1450 0 1 {name=l109 lab=g2d}
N 840 1530 840 1550 {lab=vss}
C {lab_pin.sym} 840 1550 0 1 {name=l110 lab=vss}
C {capa.sym} 980 1500 0 0 {name=CW8 value=2f}
N 980 1470 980 1450 {lab=f2d}
C {lab_pin.sym} 980 1450 0 1 {name=l111 lab=f2d}
N 980 1530 980 1550 {lab=vss}
C {lab_pin.sym} 980 1550 0 1 {name=l112 lab=vss}
