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
C {iopin.sym} -480 120 0 0 {name=p5 lab=es}
C {iopin.sym} -480 160 0 0 {name=p6 lab=ed}
C {iopin.sym} -480 200 0 0 {name=p7 lab=d3s}
C {iopin.sym} -480 240 0 0 {name=p8 lab=d3d}
T {shared M1 and s1 feed} -80 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=F1 l=1u w=400u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=h1}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=vdd}
N 20 30 20 50 {lab=s1}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=s1}
N 20 0 80 0 {lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vdd}
T {wide, D moves about 60 mV over the input plane} -70 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=M1 l=2u w=13.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l5 lab=g1}
N 270 -30 270 -50 {lab=s1}
C {lab_pin.sym} 270 -50 0 1 {name=l6 lab=s1}
N 270 30 270 50 {lab=g1}
C {lab_pin.sym} 270 50 0 1 {name=l7 lab=g1}
N 270 0 330 0 {lab=s1}
C {lab_pin.sym} 330 0 0 1 {name=l8 lab=s1}
T {1.1 k^2 wider than at IB, less s2 swing at the overload corner} 180 62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=N1 l=10u w=15.625u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=vbn}
N 520 -30 520 -50 {lab=g1}
C {lab_pin.sym} 520 -50 0 1 {name=l10 lab=g1}
N 520 30 520 50 {lab=vss}
C {lab_pin.sym} 520 50 0 1 {name=l11 lab=vss}
N 520 0 580 0 {lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=vss}
T {loop bias 25/16 IB, plain sink} 430 62 0 0 0.2 0.2 {}
T {F1 gate shift, D = VSG(F1) - VSG(LP) + I(LI) RL} -80 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=LP l=1u w=160u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=k1}
N 20 270 20 250 {lab=s1}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=s1}
N 20 330 20 350 {lab=k1}
C {lab_pin.sym} 20 350 0 1 {name=l15 lab=k1}
N 20 300 80 300 {lab=s1}
C {lab_pin.sym} 80 300 0 1 {name=l16 lab=s1}
T {F1 replica at 1/8 its density, cancels VT in D and adds n Vt ln 8} -70 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 300 0 0 {name=LI l=5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 300 0 0 {name=l17 lab=vbp}
N 270 270 270 250 {lab=vdd}
C {lab_pin.sym} 270 250 0 1 {name=l18 lab=vdd}
N 270 330 270 350 {lab=h1}
C {lab_pin.sym} 270 350 0 1 {name=l19 lab=h1}
N 270 300 330 300 {lab=vdd}
C {lab_pin.sym} 330 300 0 1 {name=l20 lab=vdd}
T {IB/4 through RL} 180 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=LN l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l21 lab=vbn}
N 520 270 520 250 {lab=k1}
C {lab_pin.sym} 520 250 0 1 {name=l22 lab=k1}
N 520 330 520 350 {lab=vss}
C {lab_pin.sym} 520 350 0 1 {name=l23 lab=vss}
N 520 300 580 300 {lab=vss}
C {lab_pin.sym} 580 300 0 1 {name=l24 lab=vss}
T {IB/2, LI plus IB/4 in LP} 430 362 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 450 0 0 {name=RL1 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 750 420 750 400 {lab=h1}
C {lab_pin.sym} 750 400 0 1 {name=l25 lab=h1}
N 750 480 750 500 {lab=rl1}
C {lab_pin.sym} 750 500 0 1 {name=l26 lab=rl1}
T {RL 220 kohm in all, D 0.68 V to 0.74 V at slow_cold} 680 512 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 450 0 0 {name=RL2 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1000 420 1000 400 {lab=rl1}
C {lab_pin.sym} 1000 400 0 1 {name=l27 lab=rl1}
N 1000 480 1000 500 {lab=rl2}
C {lab_pin.sym} 1000 500 0 1 {name=l28 lab=rl2}
T {ninth of RL} 930 512 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 450 0 0 {name=RL3 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1250 420 1250 400 {lab=rl2}
C {lab_pin.sym} 1250 400 0 1 {name=l29 lab=rl2}
N 1250 480 1250 500 {lab=rl3}
C {lab_pin.sym} 1250 500 0 1 {name=l30 lab=rl3}
T {ninth of RL} 1180 512 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 450 0 0 {name=RL4 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1500 420 1500 400 {lab=rl3}
C {lab_pin.sym} 1500 400 0 1 {name=l31 lab=rl3}
N 1500 480 1500 500 {lab=rl4}
C {lab_pin.sym} 1500 500 0 1 {name=l32 lab=rl4}
T {ninth of RL} 1430 512 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 450 0 0 {name=RL5 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1750 420 1750 400 {lab=rl4}
C {lab_pin.sym} 1750 400 0 1 {name=l33 lab=rl4}
N 1750 480 1750 500 {lab=rl5}
C {lab_pin.sym} 1750 500 0 1 {name=l34 lab=rl5}
T {ninth of RL} 1680 512 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 450 0 0 {name=RL6 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2000 420 2000 400 {lab=rl5}
C {lab_pin.sym} 2000 400 0 1 {name=l35 lab=rl5}
N 2000 480 2000 500 {lab=rl6}
C {lab_pin.sym} 2000 500 0 1 {name=l36 lab=rl6}
T {ninth of RL} 1930 512 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2250 450 0 0 {name=RL7 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2250 420 2250 400 {lab=rl6}
C {lab_pin.sym} 2250 400 0 1 {name=l37 lab=rl6}
N 2250 480 2250 500 {lab=rl7}
C {lab_pin.sym} 2250 500 0 1 {name=l38 lab=rl7}
T {ninth of RL} 2180 512 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 450 0 0 {name=RL8 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2500 420 2500 400 {lab=rl7}
C {lab_pin.sym} 2500 400 0 1 {name=l39 lab=rl7}
N 2500 480 2500 500 {lab=rl8}
C {lab_pin.sym} 2500 500 0 1 {name=l40 lab=rl8}
T {ninth of RL} 2430 512 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2750 450 0 0 {name=RL9 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2750 420 2750 400 {lab=rl8}
C {lab_pin.sym} 2750 400 0 1 {name=l41 lab=rl8}
N 2750 480 2750 500 {lab=k1}
C {lab_pin.sym} 2750 500 0 1 {name=l42 lab=k1}
T {ninth of RL} 2680 512 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 1000 270 1000 250 {lab=s1}
C {lab_pin.sym} 1000 250 0 1 {name=l43 lab=s1}
N 1000 330 1000 350 {lab=h1}
C {lab_pin.sym} 1000 350 0 1 {name=l44 lab=h1}
T {h1 follows s1 during steps} 930 362 0 0 0.2 0.2 {}
T {sum loop} -80 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=Bs l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l45 lab=f2s}
N 20 670 20 650 {lab=vdd}
C {lab_pin.sym} 20 650 0 1 {name=l46 lab=vdd}
N 20 730 20 750 {lab=f2s}
C {lab_pin.sym} 20 750 0 1 {name=l47 lab=f2s}
N 20 700 80 700 {lab=vdd}
C {lab_pin.sym} 80 700 0 1 {name=l48 lab=vdd}
T {1:4 feed mirror diode, short for the f2 pole} -70 762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 700 0 0 {name=F2s l=0.5u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 700 0 0 {name=l49 lab=f2s}
N 270 670 270 650 {lab=vdd}
C {lab_pin.sym} 270 650 0 1 {name=l50 lab=vdd}
N 270 730 270 750 {lab=s2s}
C {lab_pin.sym} 270 750 0 1 {name=l51 lab=s2s}
N 270 700 330 700 {lab=vdd}
C {lab_pin.sym} 330 700 0 1 {name=l52 lab=vdd}
T {W/L 160, 150 mV above Vdsat at the M3 corner, slow_cold} 180 762 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=Rs w=0.5u l=78u model=rppd body=vss spiceprefix=X b=0 m=1}
N 500 670 500 650 {lab=s2s}
C {lab_pin.sym} 500 650 0 1 {name=l53 lab=s2s}
N 500 730 500 750 {lab=c2}
C {lab_pin.sym} 500 750 0 1 {name=l54 lab=c2}
T {40 kohm to c2, conductance on s2 where gm3 is low} 430 762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 700 0 0 {name=As l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 700 0 0 {name=l55 lab=es}
N 770 670 770 650 {lab=f2s}
C {lab_pin.sym} 770 650 0 1 {name=l56 lab=f2s}
N 770 730 770 750 {lab=vss}
C {lab_pin.sym} 770 750 0 1 {name=l57 lab=vss}
N 770 700 830 700 {lab=vss}
C {lab_pin.sym} 830 700 0 1 {name=l58 lab=vss}
T {error amp, W/L 12 for DC gain, keeps the error node level flat} 680 762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 700 0 0 {name=Ls l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 930 700 0 0 {name=lbs1 lab=vbn}
N 970 670 970 650 {lab=f2s}
C {lab_pin.sym} 970 650 0 1 {name=lbs2 lab=f2s}
N 970 730 970 750 {lab=vss}
C {lab_pin.sym} 970 750 0 1 {name=lbs3 lab=vss}
N 970 700 1030 700 {lab=vss}
C {lab_pin.sym} 1030 700 0 1 {name=lbs4 lab=vss}
T {floor of IB/20 under the error amp, so the loop has no state with its feed off} 880 762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 850 0 0 {name=M2s l=2u w=13.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 850 0 0 {name=l59 lab=g2s}
N 20 820 20 800 {lab=s2s}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=s2s}
N 20 880 20 900 {lab=g2s}
C {lab_pin.sym} 20 900 0 1 {name=l61 lab=g2s}
N 20 850 80 850 {lab=s2s}
C {lab_pin.sym} 80 850 0 1 {name=l62 lab=s2s}
T {own M2 so each loop sets I3} -70 912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 850 0 0 {name=M3s l=2u w=13.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 850 0 0 {name=l63 lab=g1}
N 270 820 270 800 {lab=s2s}
C {lab_pin.sym} 270 800 0 1 {name=l64 lab=s2s}
N 270 880 270 900 {lab=d3s}
C {lab_pin.sym} 270 900 0 1 {name=l65 lab=d3s}
N 270 850 330 850 {lab=s2s}
C {lab_pin.sym} 330 850 0 1 {name=l66 lab=s2s}
T {same size as M1 and M2} 180 912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 850 0 0 {name=M4s l=2u w=13.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l67 lab=g2s}
N 520 820 520 800 {lab=s1}
C {lab_pin.sym} 520 800 0 1 {name=l68 lab=s1}
N 520 880 520 900 {lab=es}
C {lab_pin.sym} 520 900 0 1 {name=l69 lab=es}
N 520 850 580 850 {lab=s1}
C {lab_pin.sym} 580 850 0 1 {name=l70 lab=s1}
T {same size as M1 and M2} 430 912 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 850 0 0 {name=Cs model=cap_cmim w=120.2u l=120.2u m=1 spiceprefix=X}
N 750 820 750 800 {lab=es}
C {lab_pin.sym} 750 800 0 1 {name=l71 lab=es}
N 750 880 750 900 {lab=vss}
C {lab_pin.sym} 750 900 0 1 {name=l72 lab=vss}
T {dominant pole, 1.6 times the first size for 50 deg with the MIM at bcs and the drawn wiring} 680 912 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=N2s l=10u w=15.625u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l73 lab=vbn}
N 20 970 20 950 {lab=g2s}
C {lab_pin.sym} 20 950 0 1 {name=l74 lab=g2s}
N 20 1030 20 1050 {lab=vss}
C {lab_pin.sym} 20 1050 0 1 {name=l75 lab=vss}
N 20 1000 80 1000 {lab=vss}
C {lab_pin.sym} 80 1000 0 1 {name=l76 lab=vss}
T {loop bias 25/16 IB, plain sink} -70 1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1000 0 0 {name=D3s l=4u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1000 0 0 {name=l77 lab=d3s}
N 270 970 270 950 {lab=d3s}
C {lab_pin.sym} 270 950 0 1 {name=l78 lab=d3s}
N 270 1030 270 1050 {lab=vss}
C {lab_pin.sym} 270 1050 0 1 {name=l79 lab=vss}
N 270 1000 330 1000 {lab=vss}
C {lab_pin.sym} 330 1000 0 1 {name=l80 lab=vss}
T {W/L = 6.25, 5 fingers for fifth copies} 180 1062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1000 0 0 {name=C3s l=4u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1000 0 0 {name=l81 lab=d3s}
N 520 970 520 950 {lab=es}
C {lab_pin.sym} 520 950 0 1 {name=l82 lab=es}
N 520 1030 520 1050 {lab=vss}
C {lab_pin.sym} 520 1050 0 1 {name=l83 lab=vss}
N 520 1000 580 1000 {lab=vss}
C {lab_pin.sym} 580 1000 0 1 {name=l84 lab=vss}
T {I3 copy, so I4 - I3 = 2k x} 430 1062 0 0 0.2 0.2 {}
T {difference loop} -80 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=Bd l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l85 lab=f2d}
N 20 1270 20 1250 {lab=vdd}
C {lab_pin.sym} 20 1250 0 1 {name=l86 lab=vdd}
N 20 1330 20 1350 {lab=f2d}
C {lab_pin.sym} 20 1350 0 1 {name=l87 lab=f2d}
N 20 1300 80 1300 {lab=vdd}
C {lab_pin.sym} 80 1300 0 1 {name=l88 lab=vdd}
T {1:4 feed mirror diode, short for the f2 pole} -70 1362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1300 0 0 {name=F2d l=0.5u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1300 0 0 {name=l89 lab=f2d}
N 270 1270 270 1250 {lab=vdd}
C {lab_pin.sym} 270 1250 0 1 {name=l90 lab=vdd}
N 270 1330 270 1350 {lab=s2d}
C {lab_pin.sym} 270 1350 0 1 {name=l91 lab=s2d}
N 270 1300 330 1300 {lab=vdd}
C {lab_pin.sym} 330 1300 0 1 {name=l92 lab=vdd}
T {W/L 160, 150 mV above Vdsat at the M3 corner, slow_cold} 180 1362 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1300 0 0 {name=Rd w=0.5u l=78u model=rppd body=vss spiceprefix=X b=0 m=1}
N 500 1270 500 1250 {lab=s2d}
C {lab_pin.sym} 500 1250 0 1 {name=l93 lab=s2d}
N 500 1330 500 1350 {lab=c2}
C {lab_pin.sym} 500 1350 0 1 {name=l94 lab=c2}
T {40 kohm to c2, conductance on s2 where gm3 is low} 430 1362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1300 0 0 {name=Ad l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1300 0 0 {name=l95 lab=ed}
N 770 1270 770 1250 {lab=f2d}
C {lab_pin.sym} 770 1250 0 1 {name=l96 lab=f2d}
N 770 1330 770 1350 {lab=vss}
C {lab_pin.sym} 770 1350 0 1 {name=l97 lab=vss}
N 770 1300 830 1300 {lab=vss}
C {lab_pin.sym} 830 1300 0 1 {name=l98 lab=vss}
T {error amp, W/L 12 for DC gain, keeps the error node level flat} 680 1362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 1300 0 0 {name=Ld l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 930 1300 0 0 {name=lbd1 lab=vbn}
N 970 1270 970 1250 {lab=f2d}
C {lab_pin.sym} 970 1250 0 1 {name=lbd2 lab=f2d}
N 970 1330 970 1350 {lab=vss}
C {lab_pin.sym} 970 1350 0 1 {name=lbd3 lab=vss}
N 970 1300 1030 1300 {lab=vss}
C {lab_pin.sym} 1030 1300 0 1 {name=lbd4 lab=vss}
T {floor of IB/20 under the error amp, so the loop has no state with its feed off} 880 1362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1450 0 0 {name=M2d l=2u w=13.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1450 0 0 {name=l99 lab=g2d}
N 20 1420 20 1400 {lab=s2d}
C {lab_pin.sym} 20 1400 0 1 {name=l100 lab=s2d}
N 20 1480 20 1500 {lab=g2d}
C {lab_pin.sym} 20 1500 0 1 {name=l101 lab=g2d}
N 20 1450 80 1450 {lab=s2d}
C {lab_pin.sym} 80 1450 0 1 {name=l102 lab=s2d}
T {own M2 so each loop sets I3} -70 1512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1450 0 0 {name=M3d l=2u w=13.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1450 0 0 {name=l103 lab=g1}
N 270 1420 270 1400 {lab=s2d}
C {lab_pin.sym} 270 1400 0 1 {name=l104 lab=s2d}
N 270 1480 270 1500 {lab=d3d}
C {lab_pin.sym} 270 1500 0 1 {name=l105 lab=d3d}
N 270 1450 330 1450 {lab=s2d}
C {lab_pin.sym} 330 1450 0 1 {name=l106 lab=s2d}
T {same size as M1 and M2} 180 1512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1450 0 0 {name=M4d l=2u w=13.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1450 0 0 {name=l107 lab=g2d}
N 520 1420 520 1400 {lab=s1}
C {lab_pin.sym} 520 1400 0 1 {name=l108 lab=s1}
N 520 1480 520 1500 {lab=ed}
C {lab_pin.sym} 520 1500 0 1 {name=l109 lab=ed}
N 520 1450 580 1450 {lab=s1}
C {lab_pin.sym} 580 1450 0 1 {name=l110 lab=s1}
T {same size as M1 and M2} 430 1512 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 1450 0 0 {name=Cd model=cap_cmim w=120.2u l=120.2u m=1 spiceprefix=X}
N 750 1420 750 1400 {lab=ed}
C {lab_pin.sym} 750 1400 0 1 {name=l111 lab=ed}
N 750 1480 750 1500 {lab=vss}
C {lab_pin.sym} 750 1500 0 1 {name=l112 lab=vss}
T {dominant pole, 1.6 times the first size for 50 deg with the MIM at bcs and the drawn wiring} 680 1512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=N2d l=10u w=15.625u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l113 lab=vbn}
N 20 1570 20 1550 {lab=g2d}
C {lab_pin.sym} 20 1550 0 1 {name=l114 lab=g2d}
N 20 1630 20 1650 {lab=vss}
C {lab_pin.sym} 20 1650 0 1 {name=l115 lab=vss}
N 20 1600 80 1600 {lab=vss}
C {lab_pin.sym} 80 1600 0 1 {name=l116 lab=vss}
T {loop bias 25/16 IB, plain sink} -70 1662 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1600 0 0 {name=D3d l=4u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1600 0 0 {name=l117 lab=d3d}
N 270 1570 270 1550 {lab=d3d}
C {lab_pin.sym} 270 1550 0 1 {name=l118 lab=d3d}
N 270 1630 270 1650 {lab=vss}
C {lab_pin.sym} 270 1650 0 1 {name=l119 lab=vss}
N 270 1600 330 1600 {lab=vss}
C {lab_pin.sym} 330 1600 0 1 {name=l120 lab=vss}
T {W/L = 6.25, 5 fingers for fifth copies} 180 1662 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1600 0 0 {name=C3d l=4u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1600 0 0 {name=l121 lab=d3d}
N 520 1570 520 1550 {lab=ed}
C {lab_pin.sym} 520 1550 0 1 {name=l122 lab=ed}
N 520 1630 520 1650 {lab=vss}
C {lab_pin.sym} 520 1650 0 1 {name=l123 lab=vss}
N 520 1600 580 1600 {lab=vss}
C {lab_pin.sym} 580 1600 0 1 {name=l124 lab=vss}
T {I3 copy, so I4 - I3 = 2k x} 430 1662 0 0 0.2 0.2 {}
T {s2 common node} -80 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=CC model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 1870 0 1850 {lab=c2}
C {lab_pin.sym} 0 1850 0 1 {name=l125 lab=c2}
N 0 1930 0 1950 {lab=vdd}
C {lab_pin.sym} 0 1950 0 1 {name=l126 lab=vdd}
T {holds c2 at AC, so each s2 sees its own R} -70 1962 0 0 0.2 0.2 {}
