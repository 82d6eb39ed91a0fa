v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IOTA}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=IDISC}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ICG}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ICAS}
C {hvp.sym} 0 0 0 0 {name=MP1 w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=NG}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=PG}
T {1 uA, long L so the two branches match} -60 42 0 0 0.15 0.15 {}
C {hvp.sym} 360 0 0 0 {name=MP2 w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 380 0 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=PG}
T {same as MP1} 300 42 0 0 0.15 0.15 {}
C {hvn.sym} 0 400 0 0 {name=MN1 w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=NG}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l12 lab=NG}
T {weak inversion at 1 uA} -60 442 0 0 0.15 0.15 {}
C {hvn.sym} 360 400 0 0 {name=MN2 w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u}
C {lab_pin.sym} 380 370 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 380 430 0 1 {name=l14 lab=RS}
C {lab_pin.sym} 380 400 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 340 400 0 0 {name=l16 lab=NG}
T {K = 4: 4 copies of MN1} 300 442 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 380 630 0 0 {name=R1 w=1e-6 l=17.75e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 380 600 0 0 {name=l17 lab=RS}
C {lab_pin.sym} 380 660 0 0 {name=l18 lab=VSS}
T {about 49 kOhm: n UT ln(K) / R is 1 uA} 320 682 0 0 0.15 0.15 {}
C {hvn.sym} 1080 400 0 0 {name=MN3 w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 1100 370 0 1 {name=l19 lab=IOTA}
C {lab_pin.sym} 1100 430 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1100 400 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1060 400 0 0 {name=l22 lab=NG}
T {copy of MN1: 1 uA} 1020 442 0 0 0.15 0.15 {}
C {hvn.sym} 1440 400 0 0 {name=MN4 w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 1460 370 0 1 {name=l23 lab=IDISC}
C {lab_pin.sym} 1460 430 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1460 400 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l26 lab=NG}
T {copy of MN1: 1 uA} 1380 442 0 0 0.15 0.15 {}
C {hvn.sym} 1800 400 0 0 {name=MN5 w=3.25u l=2u ng=1 ad=1.105p as=1.105p pd=7.18u ps=7.18u}
C {lab_pin.sym} 1820 370 0 1 {name=l27 lab=ICG}
C {lab_pin.sym} 1820 430 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l30 lab=NG}
T {70 nA, weak inversion: saturated at 0.15 V} 1740 442 0 0 0.15 0.15 {}
C {hvp.sym} 1800 0 0 0 {name=MP5 w=4.5u l=4u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u}
C {lab_pin.sym} 1820 30 0 1 {name=l31 lab=ICAS}
C {lab_pin.sym} 1820 -30 0 1 {name=l32 lab=VDDA}
C {lab_pin.sym} 1820 0 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=PG}
T {about half of MP2: 0.5 uA} 1740 42 0 0 0.15 0.15 {}
C {hvp.sym} 720 -600 0 0 {name=MSU1 w=0.3u l=150u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 740 -570 0 1 {name=l35 lab=ST}
C {lab_pin.sym} 740 -630 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 740 -600 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 700 -600 0 0 {name=l38 lab=VSS}
T {always on, one device: a stack of long devices drew its inner nodes far below VSS in the supply ramp (kit models) and stopped converter runs} 660 -558 0 0 0.15 0.15 {}
C {hvn.sym} 720 400 0 0 {name=MSN w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 740 370 0 1 {name=l51 lab=ST}
C {lab_pin.sym} 740 430 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 700 400 0 0 {name=l54 lab=NG}
T {same as MN1: outruns the single pull-up at every corner, also at ss_cold} 660 442 0 0 0.15 0.15 {}
C {hvn.sym} 1080 0 0 0 {name=MS1 w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1100 -30 0 1 {name=l55 lab=PG}
C {lab_pin.sym} 1100 30 0 1 {name=l56 lab=NG}
C {lab_pin.sym} 1100 0 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l58 lab=ST}
T {small: only kicks the core} 1020 42 0 0 0.15 0.15 {}
C {capa.sym} -140 400 0 0 {name=CNG m=1 value=5f}
C {lab_pin.sym} -140 370 0 0 {name=l59 lab=NG}
C {lab_pin.sym} -140 430 0 0 {name=l60 lab=VSS}
T {wire load estimate, NG runs to every sink} -200 442 0 0 0.15 0.15 {}
C {capa.sym} 520 -200 0 0 {name=CPG m=1 value=3f}
C {lab_pin.sym} 520 -230 0 0 {name=l61 lab=PG}
C {lab_pin.sym} 520 -170 0 0 {name=l62 lab=VDDA}
T {wire load estimate} 460 -158 0 0 0.15 0.15 {}
