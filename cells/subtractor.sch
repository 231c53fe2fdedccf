v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell ports} -500 -120 0 0 0.3 0.3 {}
C {iopin.sym} -480 -40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -480 0 0 0 {name=p2 lab=vss}
C {iopin.sym} -480 40 0 0 {name=p3 lab=d3s}
C {iopin.sym} -480 80 0 0 {name=p4 lab=d3d}
C {iopin.sym} -480 120 0 0 {name=p5 lab=gpy}
C {iopin.sym} -480 160 0 0 {name=p6 lab=gny}
C {iopin.sym} -480 200 0 0 {name=p7 lab=vbp}
C {iopin.sym} -480 240 0 0 {name=p8 lab=vcn}
C {iopin.sym} -480 280 0 0 {name=p9 lab=vcp}
C {iopin.sym} -480 320 0 0 {name=p10 lab=ed}
C {iopin.sym} -480 360 0 0 {name=p11 lab=ncmp}
C {iopin.sym} -480 400 0 0 {name=p12 lab=pmon}
C {iopin.sym} -480 440 0 0 {name=p13 lab=sp}
C {iopin.sym} -480 480 0 0 {name=p14 lab=sn}
T {I3d inverting mirror} -80 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=PI l=6u w=77u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pi}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=vdd}
N 20 30 20 50 {lab=pid}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=pid}
N 20 0 80 0 {lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
T {eleven fingers for 2.2 I3d} -70 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 0 0 0 {name=P1 l=6u w=35u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 250 0 0 0 {name=l5 lab=pi}
N 290 -30 290 -50 {lab=vdd}
C {lab_pin.sym} 290 -50 0 1 {name=l6 lab=vdd}
N 290 30 290 50 {lab=sp}
C {lab_pin.sym} 290 50 0 1 {name=l7 lab=sp}
N 290 0 350 0 {lab=vdd}
C {lab_pin.sym} 350 0 0 1 {name=l8 lab=vdd}
T {five fingers of XPI, I3d} 200 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 150 0 0 {name=CP l=1u w=35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 250 150 0 0 {name=l109 lab=vcpi}
N 290 120 290 100 {lab=sp}
C {lab_pin.sym} 290 100 0 1 {name=l110 lab=sp}
N 290 180 290 200 {lab=ncmp}
C {lab_pin.sym} 290 200 0 1 {name=l111 lab=ncmp}
N 290 150 350 150 {lab=vdd}
C {lab_pin.sym} 350 150 0 1 {name=l112 lab=vdd}
T {XPIC's density, XP1 VSD as XPI's} 200 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=PIC l=1u w=77u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l9 lab=vcpi}
N 20 120 20 100 {lab=pid}
C {lab_pin.sym} 20 100 0 1 {name=l10 lab=pid}
N 20 180 20 200 {lab=pi}
C {lab_pin.sym} 20 200 0 1 {name=l11 lab=pi}
N 20 150 80 150 {lab=vdd}
C {lab_pin.sym} 80 150 0 1 {name=l12 lab=vdd}
T {diode cascode, gate follows I3d} -70 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=IC l=1u w=45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=vcn}
N 20 270 20 250 {lab=pi}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=pi}
N 20 330 20 350 {lab=pic}
C {lab_pin.sym} 20 350 0 1 {name=l15 lab=pic}
N 20 300 80 300 {lab=vss}
C {lab_pin.sym} 80 300 0 1 {name=l16 lab=vss}
T {cascode, XI1 VDS near D3d} -70 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=I1 l=4u w=55u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l17 lab=d3d}
N 20 420 20 400 {lab=pic}
C {lab_pin.sym} 20 400 0 1 {name=l18 lab=pic}
N 20 480 20 500 {lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l19 lab=vss}
N 20 450 80 450 {lab=vss}
C {lab_pin.sym} 80 450 0 1 {name=l20 lab=vss}
T {2.2 I3d, eleven fingers of D3d} -70 512 0 0 0.2 0.2 {}
T {comparator node} 520 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=LIM l=5u w=10.33u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=vbp}
N 620 -30 620 -50 {lab=vdd}
C {lab_pin.sym} 620 -50 0 1 {name=l22 lab=vdd}
N 620 30 620 50 {lab=sl}
C {lab_pin.sym} 620 50 0 1 {name=l23 lab=sl}
N 620 0 680 0 {lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=l24 lab=vdd}
T {IB/2 plus 3.3 %, centres the trip} 530 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=LC l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l25 lab=vcp}
N 620 120 620 100 {lab=sl}
C {lab_pin.sym} 620 100 0 1 {name=l26 lab=sl}
N 620 180 620 200 {lab=ncmp}
C {lab_pin.sym} 620 200 0 1 {name=l27 lab=ncmp}
N 620 150 680 150 {lab=vdd}
C {lab_pin.sym} 680 150 0 1 {name=l28 lab=vdd}
T {limit cascode, off the I3d copy} 530 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=CN l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l29 lab=vcn}
N 620 270 620 250 {lab=ncmp}
C {lab_pin.sym} 620 250 0 1 {name=l30 lab=ncmp}
N 620 330 620 350 {lab=sn}
C {lab_pin.sym} 620 350 0 1 {name=l31 lab=sn}
N 620 300 680 300 {lab=vss}
C {lab_pin.sym} 680 300 0 1 {name=l32 lab=vss}
T {wide, sn high enough for XO2N} 530 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=S1 l=4u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l33 lab=d3s}
N 620 420 620 400 {lab=sn}
C {lab_pin.sym} 620 400 0 1 {name=l34 lab=sn}
N 620 480 620 500 {lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l35 lab=vss}
N 620 450 680 450 {lab=vss}
C {lab_pin.sym} 680 450 0 1 {name=l36 lab=vss}
T {I3s copy, same as squarer D3} 530 512 0 0 0.2 0.2 {}
T {fifth copy to pmon} 820 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=P2 l=6u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l37 lab=pi}
N 920 -30 920 -50 {lab=vdd}
C {lab_pin.sym} 920 -50 0 1 {name=l38 lab=vdd}
N 920 30 920 50 {lab=spq}
C {lab_pin.sym} 920 50 0 1 {name=l39 lab=spq}
N 920 0 980 0 {lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l40 lab=vdd}
T {one finger of XPI, I3d / 5} 830 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 0 0 0 {name=YQP l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1150 0 0 0 {name=l41 lab=gpy}
N 1190 -30 1190 -50 {lab=vdd}
C {lab_pin.sym} 1190 -50 0 1 {name=l42 lab=vdd}
N 1190 30 1190 50 {lab=syq}
C {lab_pin.sym} 1190 50 0 1 {name=l43 lab=syq}
N 1190 0 1250 0 {lab=vdd}
C {lab_pin.sym} 1250 0 0 1 {name=l44 lab=vdd}
T {half unit, 2k x / 5 into pmon} 1100 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 150 0 0 {name=CPq l=1u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l45 lab=vcpi}
N 920 120 920 100 {lab=spq}
C {lab_pin.sym} 920 100 0 1 {name=l46 lab=spq}
N 920 180 920 200 {lab=pmon}
C {lab_pin.sym} 920 200 0 1 {name=l47 lab=pmon}
N 920 150 980 150 {lab=vdd}
C {lab_pin.sym} 980 150 0 1 {name=l48 lab=vdd}
T {XPIC's density, XP2 VSD as XPI's} 830 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 150 0 0 {name=YQC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1150 150 0 0 {name=l113 lab=vcp}
N 1190 120 1190 100 {lab=syq}
C {lab_pin.sym} 1190 100 0 1 {name=l114 lab=syq}
N 1190 180 1190 200 {lab=pmon}
C {lab_pin.sym} 1190 200 0 1 {name=l115 lab=pmon}
N 1190 150 1250 150 {lab=vdd}
C {lab_pin.sym} 1250 150 0 1 {name=l116 lab=vdd}
T {y cascode on the fixed gate} 1100 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=CNq l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l49 lab=vcn}
N 920 270 920 250 {lab=pmon}
C {lab_pin.sym} 920 250 0 1 {name=l50 lab=pmon}
N 920 330 920 350 {lab=snq}
C {lab_pin.sym} 920 350 0 1 {name=l51 lab=snq}
N 920 300 980 300 {lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l52 lab=vss}
T {pmon cascode, XYQN margin} 830 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 450 0 0 {name=S2 l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 450 0 0 {name=l53 lab=d3s}
N 920 420 920 400 {lab=snq}
C {lab_pin.sym} 920 400 0 1 {name=l54 lab=snq}
N 920 480 920 500 {lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l55 lab=vss}
N 920 450 980 450 {lab=vss}
C {lab_pin.sym} 980 450 0 1 {name=l56 lab=vss}
T {one finger of D3s, I3s / 5} 830 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 450 0 0 {name=YQN l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 450 0 0 {name=l57 lab=gny}
N 1190 420 1190 400 {lab=snq}
C {lab_pin.sym} 1190 400 0 1 {name=l58 lab=snq}
N 1190 480 1190 500 {lab=vss}
C {lab_pin.sym} 1190 500 0 1 {name=l59 lab=vss}
N 1190 450 1250 450 {lab=vss}
C {lab_pin.sym} 1250 450 0 1 {name=l60 lab=vss}
T {one buffer NMOS finger, 2k x / 5} 1100 512 0 0 0.2 0.2 {}
T {y PMOS copy into ed} 1420 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=YP1 l=2u w=25u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l61 lab=gpy}
N 1520 -30 1520 -50 {lab=vdd}
C {lab_pin.sym} 1520 -50 0 1 {name=l62 lab=vdd}
N 1520 30 1520 50 {lab=yn1c}
C {lab_pin.sym} 1520 50 0 1 {name=l63 lab=yn1c}
N 1520 0 1580 0 {lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l64 lab=vdd}
T {2k x y copy, five half units} 1430 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 150 0 0 {name=YP1C l=1u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l65 lab=vcp}
N 1520 120 1520 100 {lab=yn1c}
C {lab_pin.sym} 1520 100 0 1 {name=l66 lab=yn1c}
N 1520 180 1520 200 {lab=yn1}
C {lab_pin.sym} 1520 200 0 1 {name=l67 lab=yn1}
N 1520 150 1580 150 {lab=vdd}
C {lab_pin.sym} 1580 150 0 1 {name=l68 lab=vdd}
T {cascode, VSD near buffer diode} 1430 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=YND l=4u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l69 lab=yn1}
N 1520 270 1520 250 {lab=yn1}
C {lab_pin.sym} 1520 250 0 1 {name=l70 lab=yn1}
N 1520 330 1520 350 {lab=vss}
C {lab_pin.sym} 1520 350 0 1 {name=l71 lab=vss}
N 1520 300 1580 300 {lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l72 lab=vss}
T {NMOS diode for 2k x, long for code 0} 1430 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1770 300 0 0 {name=YNO l=4u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1750 300 0 0 {name=l73 lab=yn1}
N 1790 270 1790 250 {lab=ed}
C {lab_pin.sym} 1790 250 0 1 {name=l74 lab=ed}
N 1790 330 1790 350 {lab=vss}
C {lab_pin.sym} 1790 350 0 1 {name=l75 lab=vss}
N 1790 300 1850 300 {lab=vss}
C {lab_pin.sym} 1850 300 0 1 {name=l76 lab=vss}
T {1:1 mirror, -2k x y into ed} 1700 362 0 0 0.2 0.2 {}
T {y NMOS copy into ed} 2020 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=YPD l=6u w=15u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l77 lab=yp1}
N 2120 -30 2120 -50 {lab=vdd}
C {lab_pin.sym} 2120 -50 0 1 {name=l78 lab=vdd}
N 2120 30 2120 50 {lab=yp1}
C {lab_pin.sym} 2120 50 0 1 {name=l79 lab=yp1}
N 2120 0 2180 0 {lab=vdd}
C {lab_pin.sym} 2180 0 0 1 {name=l80 lab=vdd}
T {PMOS diode for 2k x, 3u x 6u fingers} 2030 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2370 0 0 0 {name=YPO l=6u w=15u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2350 0 0 0 {name=l81 lab=yp1}
N 2390 -30 2390 -50 {lab=vdd}
C {lab_pin.sym} 2390 -50 0 1 {name=l82 lab=vdd}
N 2390 30 2390 50 {lab=ypoc}
C {lab_pin.sym} 2390 50 0 1 {name=l83 lab=ypoc}
N 2390 0 2450 0 {lab=vdd}
C {lab_pin.sym} 2450 0 0 1 {name=l84 lab=vdd}
T {1:1 mirror, -2k x y into ed} 2300 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2370 150 0 0 {name=YPC l=1u w=100u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2350 150 0 0 {name=l85 lab=vcp}
N 2390 120 2390 100 {lab=ypoc}
C {lab_pin.sym} 2390 100 0 1 {name=l86 lab=ypoc}
N 2390 180 2390 200 {lab=ed}
C {lab_pin.sym} 2390 200 0 1 {name=l87 lab=ed}
N 2390 150 2450 150 {lab=vdd}
C {lab_pin.sym} 2450 150 0 1 {name=l88 lab=vdd}
T {two 50u fingers, XYPO keeps 150 mV at code 0 under the buffer gate-line current} 2300 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=YN1C l=1u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l89 lab=vcn}
N 2120 270 2120 250 {lab=yp1}
C {lab_pin.sym} 2120 250 0 1 {name=l90 lab=yp1}
N 2120 330 2120 350 {lab=yp1c}
C {lab_pin.sym} 2120 350 0 1 {name=l91 lab=yp1c}
N 2120 300 2180 300 {lab=vss}
C {lab_pin.sym} 2180 300 0 1 {name=l92 lab=vss}
T {wide, XYN1 margin at code 0} 2030 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 450 0 0 {name=YN1 l=8u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 450 0 0 {name=l93 lab=gny}
N 2120 420 2120 400 {lab=yp1c}
C {lab_pin.sym} 2120 400 0 1 {name=l94 lab=yp1c}
N 2120 480 2120 500 {lab=vss}
C {lab_pin.sym} 2120 500 0 1 {name=l95 lab=vss}
N 2120 450 2180 450 {lab=vss}
C {lab_pin.sym} 2180 450 0 1 {name=l96 lab=vss}
T {2k x y copy, five buffer NMOS fingers} 2030 512 0 0 0.2 0.2 {}
T {I3d cascode gate} 2620 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=PRC l=1u w=77u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l97 lab=pr}
N 2720 -30 2720 -50 {lab=vdd}
C {lab_pin.sym} 2720 -50 0 1 {name=l98 lab=vdd}
N 2720 30 2720 50 {lab=pr}
C {lab_pin.sym} 2720 50 0 1 {name=l99 lab=pr}
N 2720 0 2780 0 {lab=vdd}
C {lab_pin.sym} 2780 0 0 1 {name=l100 lab=vdd}
T {XPIC's size at I3d / 5} 2630 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 150 0 0 {name=PR l=6u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 150 0 0 {name=l101 lab=vcpi}
N 2720 120 2720 100 {lab=pr}
C {lab_pin.sym} 2720 100 0 1 {name=l102 lab=pr}
N 2720 180 2720 200 {lab=vcpi}
C {lab_pin.sym} 2720 200 0 1 {name=l103 lab=vcpi}
N 2720 150 2780 150 {lab=pr}
C {lab_pin.sym} 2780 150 0 1 {name=l104 lab=pr}
T {two XPI fingers, half its density, own well} 2630 212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 300 0 0 {name=IR l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 300 0 0 {name=l105 lab=d3d}
N 2720 270 2720 250 {lab=vcpi}
C {lab_pin.sym} 2720 250 0 1 {name=l106 lab=vcpi}
N 2720 330 2720 350 {lab=vss}
C {lab_pin.sym} 2720 350 0 1 {name=l107 lab=vss}
N 2720 300 2780 300 {lab=vss}
C {lab_pin.sym} 2780 300 0 1 {name=l108 lab=vss}
T {one finger of D3d, I3d / 5} 2630 362 0 0 0.2 0.2 {}
T {XPI, XP1 and XP2 keep one VSD at every corner} 2630 420 0 0 0.2 0.2 {}
