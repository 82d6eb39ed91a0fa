v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {hvn.sym} 0 0 0 0 {name=MNXA w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VREFL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input exchange: small, it only charges a gate} 30 32 0 0 0.15 0.15 {}
C {hvp.sym} 360 0 0 0 {name=MPXA w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=R}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=VREFL}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDDA}
T {input exchange: small, it only charges a gate} 390 32 0 0 0.15 0.15 {}
C {hvn.sym} 720 0 0 0 {name=MNXB w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=INM}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=RB}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=IN}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {input exchange: small, keeps the load on IN low} 750 32 0 0 0.15 0.15 {}
C {hvp.sym} 1080 0 0 0 {name=MPXB w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=INM}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=R}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=IN}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDDA}
T {input exchange: small, keeps the load on IN low} 1110 32 0 0 0.15 0.15 {}
C {hvn.sym} 1440 0 0 0 {name=MNXC w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=INP}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=R}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=IN}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VSS}
T {input exchange: small, keeps the load on IN low} 1470 32 0 0 0.15 0.15 {}
C {hvp.sym} 1800 0 0 0 {name=MPXC w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=INP}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=RB}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=IN}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VDDA}
T {input exchange: small, keeps the load on IN low} 1830 32 0 0 0.15 0.15 {}
C {hvn.sym} 0 200 0 0 {name=MNXD w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=INM}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=R}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VREFH}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
T {input exchange: small, it only charges a gate} 30 232 0 0 0.15 0.15 {}
C {hvp.sym} 360 200 0 0 {name=MPXD w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 380 230 0 1 {name=l29 lab=INM}
C {lab_pin.sym} 340 200 0 0 {name=l30 lab=RB}
C {lab_pin.sym} 380 170 0 1 {name=l31 lab=VREFH}
C {lab_pin.sym} 380 200 0 1 {name=l32 lab=VDDA}
T {input exchange: small, it only charges a gate} 390 232 0 0 0.15 0.15 {}
C {hvn.sym} 720 200 0 0 {name=MNR w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 740 170 0 1 {name=l33 lab=RB}
C {lab_pin.sym} 700 200 0 0 {name=l34 lab=R}
C {lab_pin.sym} 740 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 740 200 0 1 {name=l36 lab=VSS}
T {range inverter: static} 750 232 0 0 0.15 0.15 {}
C {hvp.sym} 1080 200 0 0 {name=MPR w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1100 230 0 1 {name=l37 lab=RB}
C {lab_pin.sym} 1060 200 0 0 {name=l38 lab=R}
C {lab_pin.sym} 1100 170 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1100 200 0 1 {name=l40 lab=VDDA}
T {range inverter: static} 1110 232 0 0 0.15 0.15 {}
C {hvp.sym} 1440 200 0 0 {name=MB0 w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1460 230 0 1 {name=l41 lab=IBIAS}
C {lab_pin.sym} 1420 200 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 1460 170 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1460 200 0 1 {name=l44 lab=VDDA}
T {receives the 1 uA bias; long for mirror accuracy} 1470 232 0 0 0.15 0.15 {}
C {hvp.sym} 1800 200 0 0 {name=MB1 w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1820 230 0 1 {name=l45 lab=NB}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 1820 170 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1820 200 0 1 {name=l48 lab=VDDA}
T {copies 1 uA into the NMOS reference} 1830 232 0 0 0.15 0.15 {}
C {hvn.sym} 0 400 0 0 {name=MB2 w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=NB}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {NMOS reference, 1 uA} 30 432 0 0 0.15 0.15 {}
C {hvn.sym} 360 400 0 0 {name=MT1 w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 380 370 0 1 {name=l53 lab=CS1}
C {lab_pin.sym} 340 400 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 380 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 380 400 0 1 {name=l56 lab=VSS}
T {preamplifier tail, 2 uA} 390 432 0 0 0.15 0.15 {}
C {hvn.sym} 720 400 0 0 {name=MT2 w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 740 370 0 1 {name=l57 lab=CS2}
C {lab_pin.sym} 700 400 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 740 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 740 400 0 1 {name=l60 lab=VSS}
T {gain stage tail, 2 uA} 750 432 0 0 0.15 0.15 {}
C {hvn.sym} 1080 400 0 0 {name=M1 w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1100 370 0 1 {name=l61 lab=D1}
C {lab_pin.sym} 1060 400 0 0 {name=l62 lab=INP}
C {lab_pin.sym} 1100 430 0 1 {name=l63 lab=CS1}
C {lab_pin.sym} 1100 400 0 1 {name=l64 lab=VSS}
T {input pair: weak inversion for gm; small for the load on IN} 1110 432 0 0 0.15 0.15 {}
C {hvn.sym} 1440 400 0 0 {name=M2 w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1460 370 0 1 {name=l65 lab=D2}
C {lab_pin.sym} 1420 400 0 0 {name=l66 lab=INM}
C {lab_pin.sym} 1460 430 0 1 {name=l67 lab=CS1}
C {lab_pin.sym} 1460 400 0 1 {name=l68 lab=VSS}
T {input pair, same as M1} 1470 432 0 0 0.15 0.15 {}
C {hvp.sym} 1800 400 0 0 {name=MP1 w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1820 430 0 1 {name=l69 lab=D1}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=D1}
C {lab_pin.sym} 1820 370 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1820 400 0 1 {name=l72 lab=VDDA}
T {diode load, small so that D stays fast} 1830 432 0 0 0.15 0.15 {}
C {hvp.sym} 0 600 0 0 {name=MP2 w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=D2}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=D2}
C {lab_pin.sym} 20 570 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VDDA}
T {diode load, same as MP1} 30 632 0 0 0.15 0.15 {}
C {hvn.sym} 360 600 0 0 {name=MH1 w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 380 570 0 1 {name=l77 lab=HS}
C {lab_pin.sym} 340 600 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 380 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 380 600 0 1 {name=l80 lab=VSS}
T {hysteresis current, 1 uA} 390 632 0 0 0.15 0.15 {}
C {hvn.sym} 720 600 0 0 {name=MH2 w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 740 570 0 1 {name=l81 lab=D1}
C {lab_pin.sym} 700 600 0 0 {name=l82 lab=EV}
C {lab_pin.sym} 740 630 0 1 {name=l83 lab=HS}
C {lab_pin.sym} 740 600 0 1 {name=l84 lab=VSS}
T {switches the hysteresis current onto D1 while EV is high} 750 632 0 0 0.15 0.15 {}
C {hvn.sym} 1080 600 0 0 {name=M3 w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1100 570 0 1 {name=l85 lab=E1}
C {lab_pin.sym} 1060 600 0 0 {name=l86 lab=D1}
C {lab_pin.sym} 1100 630 0 1 {name=l87 lab=CS2}
C {lab_pin.sym} 1100 600 0 1 {name=l88 lab=VSS}
T {gain stage pair, small so that it loads D lightly} 1110 632 0 0 0.15 0.15 {}
C {hvn.sym} 1440 600 0 0 {name=M4 w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1460 570 0 1 {name=l89 lab=E2}
C {lab_pin.sym} 1420 600 0 0 {name=l90 lab=D2}
C {lab_pin.sym} 1460 630 0 1 {name=l91 lab=CS2}
C {lab_pin.sym} 1460 600 0 1 {name=l92 lab=VSS}
T {gain stage pair, small so that it loads D lightly} 1470 632 0 0 0.15 0.15 {}
C {hvp.sym} 1800 600 0 0 {name=MP3 w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1820 630 0 1 {name=l93 lab=E1}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=E1}
C {lab_pin.sym} 1820 570 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 1820 600 0 1 {name=l96 lab=VDDA}
T {diode load} 1830 632 0 0 0.15 0.15 {}
C {hvp.sym} 0 800 0 0 {name=MP4 w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 20 830 0 1 {name=l97 lab=E2}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=E2}
C {lab_pin.sym} 20 770 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=VDDA}
T {diode load} 30 832 0 0 0.15 0.15 {}
C {hvn.sym} 360 800 0 0 {name=MT3 w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 380 770 0 1 {name=l101 lab=CS3}
C {lab_pin.sym} 340 800 0 0 {name=l102 lab=NB}
C {lab_pin.sym} 380 830 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 380 800 0 1 {name=l104 lab=VSS}
T {third stage tail, 5 uA: sets the slew of X} 390 832 0 0 0.15 0.15 {}
C {hvn.sym} 720 800 0 0 {name=M5 w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {lab_pin.sym} 740 770 0 1 {name=l105 lab=X}
C {lab_pin.sym} 700 800 0 0 {name=l106 lab=E1}
C {lab_pin.sym} 740 830 0 1 {name=l107 lab=CS3}
C {lab_pin.sym} 740 800 0 1 {name=l108 lab=VSS}
T {third stage pair, small so that it loads E lightly} 750 832 0 0 0.15 0.15 {}
C {hvn.sym} 1080 800 0 0 {name=M6 w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {lab_pin.sym} 1100 770 0 1 {name=l109 lab=G2}
C {lab_pin.sym} 1060 800 0 0 {name=l110 lab=E2}
C {lab_pin.sym} 1100 830 0 1 {name=l111 lab=CS3}
C {lab_pin.sym} 1100 800 0 1 {name=l112 lab=VSS}
T {third stage pair, small so that it loads E lightly} 1110 832 0 0 0.15 0.15 {}
C {hvp.sym} 1440 800 0 0 {name=MP9 w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1460 830 0 1 {name=l113 lab=G2}
C {lab_pin.sym} 1420 800 0 0 {name=l114 lab=G2}
C {lab_pin.sym} 1460 770 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 1460 800 0 1 {name=l116 lab=VDDA}
T {mirror diode} 1470 832 0 0 0.15 0.15 {}
C {hvp.sym} 1800 800 0 0 {name=MP10 w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1820 830 0 1 {name=l117 lab=X}
C {lab_pin.sym} 1780 800 0 0 {name=l118 lab=G2}
C {lab_pin.sym} 1820 770 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 1820 800 0 1 {name=l120 lab=VDDA}
T {mirror output: X idles at VDDA} 1830 832 0 0 0.15 0.15 {}
C {hvp.sym} 0 1000 0 0 {name=MQ w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=Y}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=X}
C {lab_pin.sym} 20 970 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDDA}
T {common source: off while X idles at VDDA} 30 1032 0 0 0.15 0.15 {}
C {hvn.sym} 360 1000 0 0 {name=MS w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 380 970 0 1 {name=l125 lab=Y}
C {lab_pin.sym} 340 1000 0 0 {name=l126 lab=NB}
C {lab_pin.sym} 380 1030 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 380 1000 0 1 {name=l128 lab=VSS}
T {1 uA pull-down, drawn only while EV is high} 390 1032 0 0 0.15 0.15 {}
C {hvn.sym} 720 1000 0 0 {name=MI1 w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 740 970 0 1 {name=l129 lab=XB}
C {lab_pin.sym} 700 1000 0 0 {name=l130 lab=Y}
C {lab_pin.sym} 740 1030 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 740 1000 0 1 {name=l132 lab=VSS}
T {first inverter} 750 1032 0 0 0.15 0.15 {}
C {hvp.sym} 1080 1000 0 0 {name=MI2 w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1100 1030 0 1 {name=l133 lab=XB}
C {lab_pin.sym} 1060 1000 0 0 {name=l134 lab=Y}
C {lab_pin.sym} 1100 970 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 1100 1000 0 1 {name=l136 lab=VDDA}
T {first inverter} 1110 1032 0 0 0.15 0.15 {}
C {hvn.sym} 1440 1000 0 0 {name=MI3 w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1460 970 0 1 {name=l137 lab=EV}
C {lab_pin.sym} 1420 1000 0 0 {name=l138 lab=XB}
C {lab_pin.sym} 1460 1030 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1460 1000 0 1 {name=l140 lab=VSS}
T {output driver for the drv and lsdn inputs} 1470 1032 0 0 0.15 0.15 {}
C {hvp.sym} 1800 1000 0 0 {name=MI4 w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1820 1030 0 1 {name=l141 lab=EV}
C {lab_pin.sym} 1780 1000 0 0 {name=l142 lab=XB}
C {lab_pin.sym} 1820 970 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 1820 1000 0 1 {name=l144 lab=VDDA}
T {output driver} 1830 1032 0 0 0.15 0.15 {}
C {hvn.sym} 0 1200 0 0 {name=MKD1 w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l200 lab=D1}
C {lab_pin.sym} -20 1200 0 0 {name=l201 lab=NB}
C {lab_pin.sym} 20 1230 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l203 lab=VSS}
T {keep-alive of about 0.12 uA, so that the diode load of the off side never runs dry and keeps some conductance at -40 C} 30 1232 0 0 0.15 0.15 {}
C {hvn.sym} 360 1200 0 0 {name=MKD2 w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 380 1170 0 1 {name=l204 lab=D2}
C {lab_pin.sym} 340 1200 0 0 {name=l205 lab=NB}
C {lab_pin.sym} 380 1230 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 380 1200 0 1 {name=l207 lab=VSS}
T {keep-alive, as MKD1} 390 1232 0 0 0.15 0.15 {}
C {hvn.sym} 720 1200 0 0 {name=MKE1 w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 740 1170 0 1 {name=l208 lab=E1}
C {lab_pin.sym} 700 1200 0 0 {name=l209 lab=NB}
C {lab_pin.sym} 740 1230 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l211 lab=VSS}
T {keep-alive, as MKD1} 750 1232 0 0 0.15 0.15 {}
C {hvn.sym} 1080 1200 0 0 {name=MKE2 w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1100 1170 0 1 {name=l212 lab=E2}
C {lab_pin.sym} 1060 1200 0 0 {name=l213 lab=NB}
C {lab_pin.sym} 1100 1230 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1100 1200 0 1 {name=l215 lab=VSS}
T {keep-alive, as MKD1} 1110 1232 0 0 0.15 0.15 {}
C {hvn.sym} 1440 1200 0 0 {name=MKG2 w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1460 1170 0 1 {name=l216 lab=G2}
C {lab_pin.sym} 1420 1200 0 0 {name=l217 lab=NB}
C {lab_pin.sym} 1460 1230 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1460 1200 0 1 {name=l219 lab=VSS}
T {keep-alive for the mirror diode, as MKD1} 1470 1232 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=VREFL}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=VREFH}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=R}
C {opin.sym} -400 -80 0 0 {name=p7 lab=EV}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=IBIAS}
