v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=IBIAS}
C {hvp.sym} 0 0 0 0 {name=MB w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=IBIAS}
T {IBIAS diode, one unit} -60 42 0 0 0.15 0.15 {}
C {hvp.sym} 360 0 0 0 {name=MT w=18u l=2u ng=9 ad=3.72p as=3.72p pd=23.72u ps=23.72u}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 380 0 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=IBIAS}
T {9 units: 9 uA keeps Gm1 at ss_hot} 300 42 0 0 0.15 0.15 {}
C {hvp.sym} 360 200 0 0 {name=M1A w=100u l=0.4u ng=10 ad=19p as=22p pd=103.8u ps=124.4u}
C {lab_pin.sym} 380 230 0 1 {name=l9 lab=XA}
C {lab_pin.sym} 380 170 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 380 200 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 340 200 0 0 {name=l12 lab=INP}
T {wide: weak inversion at 2.25 uA} 300 242 0 0 0.15 0.15 {}
C {hvp.sym} 720 200 0 0 {name=M1B w=100u l=0.4u ng=10 ad=19p as=22p pd=103.8u ps=124.4u}
C {lab_pin.sym} 740 230 0 1 {name=l13 lab=FA}
C {lab_pin.sym} 740 170 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 740 200 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 700 200 0 0 {name=l16 lab=INP}
T {same as M1A} 660 242 0 0 0.15 0.15 {}
C {hvp.sym} 1080 200 0 0 {name=M2B w=100u l=0.4u ng=10 ad=19p as=22p pd=103.8u ps=124.4u}
C {lab_pin.sym} 1100 230 0 1 {name=l17 lab=FB}
C {lab_pin.sym} 1100 170 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 1100 200 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1060 200 0 0 {name=l20 lab=INN}
T {same as M1A} 1020 242 0 0 0.15 0.15 {}
C {hvp.sym} 1440 200 0 0 {name=M2A w=100u l=0.4u ng=10 ad=19p as=22p pd=103.8u ps=124.4u}
C {lab_pin.sym} 1460 230 0 1 {name=l21 lab=XB}
C {lab_pin.sym} 1460 170 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 1460 200 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1420 200 0 0 {name=l24 lab=INN}
T {same as M1A} 1380 242 0 0 0.15 0.15 {}
C {hvn.sym} 360 600 0 0 {name=M3A w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 380 570 0 1 {name=l25 lab=XA}
C {lab_pin.sym} 380 630 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 380 600 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=l28 lab=XA}
T {recycling diode, L 1u keeps XA fast} 300 642 0 0 0.15 0.15 {}
C {hvn.sym} 720 600 0 0 {name=M4B w=12u l=1u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u}
C {lab_pin.sym} 740 570 0 1 {name=l29 lab=FA}
C {lab_pin.sym} 740 630 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 740 600 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 700 600 0 0 {name=l32 lab=XB}
T {K = 3 copy of M4A} 660 642 0 0 0.15 0.15 {}
C {hvn.sym} 1080 600 0 0 {name=M3B w=12u l=1u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u}
C {lab_pin.sym} 1100 570 0 1 {name=l33 lab=FB}
C {lab_pin.sym} 1100 630 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1100 600 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1060 600 0 0 {name=l36 lab=XA}
T {K = 3 copy of M3A} 1020 642 0 0 0.15 0.15 {}
C {hvn.sym} 1440 600 0 0 {name=M4A w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 1460 570 0 1 {name=l37 lab=XB}
C {lab_pin.sym} 1460 630 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1460 600 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l40 lab=XB}
T {same as M3A} 1380 642 0 0 0.15 0.15 {}
C {hvn.sym} 720 400 0 0 {name=MC1 w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 740 370 0 1 {name=l41 lab=OA}
C {lab_pin.sym} 740 430 0 1 {name=l42 lab=FA}
C {lab_pin.sym} 740 400 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 700 400 0 0 {name=l44 lab=VBN}
T {4.5 uA, L 1u for output resistance} 660 442 0 0 0.15 0.15 {}
C {hvn.sym} 1080 400 0 0 {name=MC2 w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 1100 370 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 1100 430 0 1 {name=l46 lab=FB}
C {lab_pin.sym} 1100 400 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1060 400 0 0 {name=l48 lab=VBN}
T {same as MC1} 1020 442 0 0 0.15 0.15 {}
C {hvp.sym} 720 -400 0 0 {name=MP3 w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 740 -370 0 1 {name=l49 lab=PA}
C {lab_pin.sym} 740 -430 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 740 -400 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 700 -400 0 0 {name=l52 lab=OA}
T {small gate: OA pole near 100 MHz} 660 -358 0 0 0.15 0.15 {}
C {hvp.sym} 1080 -400 0 0 {name=MP4 w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1100 -370 0 1 {name=l53 lab=PB}
C {lab_pin.sym} 1100 -430 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 1100 -400 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1060 -400 0 0 {name=l56 lab=OA}
T {same as MP3} 1020 -358 0 0 0.15 0.15 {}
C {hvp.sym} 720 -200 0 0 {name=MP3C w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 740 -170 0 1 {name=l57 lab=OA}
C {lab_pin.sym} 740 -230 0 1 {name=l58 lab=PA}
C {lab_pin.sym} 740 -200 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 700 -200 0 0 {name=l60 lab=VBP}
T {low Vdsat at the top of the swing} 660 -158 0 0 0.15 0.15 {}
C {hvp.sym} 1080 -200 0 0 {name=MP4C w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u}
C {lab_pin.sym} 1100 -170 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 1100 -230 0 1 {name=l62 lab=PB}
C {lab_pin.sym} 1100 -200 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 1060 -200 0 0 {name=l64 lab=VBP}
T {same as MP3C} 1020 -158 0 0 0.15 0.15 {}
C {hvp.sym} 1800 -400 0 0 {name=MBN w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1820 -370 0 1 {name=l65 lab=VBN}
C {lab_pin.sym} 1820 -430 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 1820 -400 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1780 -400 0 0 {name=l68 lab=IBIAS}
T {a quarter unit: 0.25 uA} 1740 -358 0 0 0.15 0.15 {}
C {hvn.sym} 1800 400 0 0 {name=MNB w=0.5u l=24u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1820 370 0 1 {name=l69 lab=VBN}
C {lab_pin.sym} 1820 430 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l72 lab=VBN}
T {long: folds sit near 0.4 V} 1740 442 0 0 0.15 0.15 {}
C {hvn.sym} 2160 400 0 0 {name=MNP w=0.5u l=24u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2180 370 0 1 {name=l73 lab=VBP}
C {lab_pin.sym} 2180 430 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2180 400 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2140 400 0 0 {name=l76 lab=VBN}
T {copy of MNB} 2100 442 0 0 0.15 0.15 {}
C {hvp.sym} 2160 -400 0 0 {name=MPP w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2180 -370 0 1 {name=l77 lab=VBP}
C {lab_pin.sym} 2180 -430 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 2180 -400 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 2140 -400 0 0 {name=l80 lab=VBP}
T {long: PA, PB 0.3 V below VDDA} 2100 -358 0 0 0.15 0.15 {}
C {capa.sym} 860 460 0 0 {name=CFA m=1 value=2f}
C {lab_pin.sym} 860 430 0 0 {name=l81 lab=FA}
C {lab_pin.sym} 860 490 0 0 {name=l82 lab=VSS}
T {wire load estimate} 800 502 0 0 0.15 0.15 {}
C {capa.sym} 1220 460 0 0 {name=CFB m=1 value=2f}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=FB}
C {lab_pin.sym} 1220 490 0 0 {name=l84 lab=VSS}
T {wire load estimate} 1160 502 0 0 0.15 0.15 {}
C {capa.sym} 500 660 0 0 {name=CXA m=1 value=2f}
C {lab_pin.sym} 500 630 0 0 {name=l85 lab=XA}
C {lab_pin.sym} 500 690 0 0 {name=l86 lab=VSS}
T {wire load estimate} 440 702 0 0 0.15 0.15 {}
C {capa.sym} 1580 660 0 0 {name=CXB m=1 value=2f}
C {lab_pin.sym} 1580 630 0 0 {name=l87 lab=XB}
C {lab_pin.sym} 1580 690 0 0 {name=l88 lab=VSS}
T {wire load estimate} 1520 702 0 0 0.15 0.15 {}
C {capa.sym} 860 -140 0 0 {name=COA m=1 value=2f}
C {lab_pin.sym} 860 -170 0 0 {name=l89 lab=OA}
C {lab_pin.sym} 860 -110 0 0 {name=l90 lab=VDDA}
T {wire load estimate} 800 -98 0 0 0.15 0.15 {}
C {capa.sym} 1580 -140 0 0 {name=COUT m=1 value=5f}
C {lab_pin.sym} 1580 -170 0 0 {name=l91 lab=OUT}
C {lab_pin.sym} 1580 -110 0 0 {name=l92 lab=VSS}
T {wire load estimate} 1520 -98 0 0 0.15 0.15 {}
