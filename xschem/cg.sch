v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=CGIN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=SENSE}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VREFL}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=ICG}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=TAP}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=RANGE1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=RANGE2}
C {hvp.sym} 0 0 0 0 {name=MCG w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=CGIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=CGIN}
T {own n-well on CGIN; 80 um keeps its gate above 0.17 V at 10 uA, ss_cold, where the amplifier output still has gain} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CC1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=VSS}
T {one of four 30 x 30 um: 5.5 pF sets the crossover near 6 kHz at 64 nA} 240 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CC2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l7 lab=GATE}
C {lab_pin.sym} 500 30 0 0 {name=l8 lab=VSS}
T {one of four 30 x 30 um: 5.5 pF sets the crossover near 6 kHz at 64 nA} 440 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CC3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 700 30 0 0 {name=l10 lab=VSS}
T {one of four 30 x 30 um: 5.5 pF sets the crossover near 6 kHz at 64 nA} 640 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CC4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=GATE}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=VSS}
T {one of four 30 x 30 um: 5.5 pF sets the crossover near 6 kHz at 64 nA} 840 42 0 0 0.15 0.15 {}
C {hvp.sym} 0 300 0 0 {name=MIN1 w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=SENSE}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=GATE}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VDDA}
T {input on SENSE: wide, so the pair stays in weak inversion at the largest adaptive tail} -60 342 0 0 0.15 0.15 {}
C {hvp.sym} 360 300 0 0 {name=MIN2 w=40u l=2u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 380 270 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 340 300 0 0 {name=l18 lab=VREFL}
C {lab_pin.sym} 380 330 0 1 {name=l19 lab=LOAD}
C {lab_pin.sym} 380 300 0 1 {name=l20 lab=VDDA}
T {same as MIN1} 300 342 0 0 0.15 0.15 {}
C {hvn.sym} 0 600 0 0 {name=MLD1 w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=GATE}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=LOAD}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VSS}
T {load: wide so GATE keeps its gain down to 0.17 V at 10 uA, ss_cold} -60 642 0 0 0.15 0.15 {}
C {hvn.sym} 360 600 0 0 {name=MLD2 w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 380 570 0 1 {name=l25 lab=LOAD}
C {lab_pin.sym} 340 600 0 0 {name=l26 lab=LOAD}
C {lab_pin.sym} 380 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 380 600 0 1 {name=l28 lab=VSS}
T {same as MLD1} 300 642 0 0 0.15 0.15 {}
C {hvp.sym} 720 300 0 0 {name=MBI w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 740 270 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 700 300 0 0 {name=l30 lab=ICG}
C {lab_pin.sym} 740 330 0 1 {name=l31 lab=ICG}
C {lab_pin.sym} 740 300 0 1 {name=l32 lab=VDDA}
T {diode for ICG, reference of the replica and the tails} 660 342 0 0 0.15 0.15 {}
C {hvp.sym} 1080 300 0 0 {name=MTF w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1100 270 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1060 300 0 0 {name=l34 lab=ICG}
C {lab_pin.sym} 1100 330 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 1100 300 0 1 {name=l36 lab=VDDA}
T {fixed tail, ICG/16: keeps the loop alive with no input in range 2 and clears the range-1 tail from LOAD after a range change} 1020 342 0 0 0.15 0.15 {}
C {hvp.sym} 720 600 0 0 {name=MTD w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 740 570 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 700 600 0 0 {name=l38 lab=TAP}
C {lab_pin.sym} 740 630 0 1 {name=l39 lab=TAP}
C {lab_pin.sym} 740 600 0 1 {name=l40 lab=VDDA}
T {diode for the mirror tap, IN/40; small gates on TAP, so the tail follows the mirror within a few microseconds} 660 642 0 0 0.15 0.15 {}
C {hvp.sym} 1080 600 0 0 {name=MLIM w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u}
C {lab_pin.sym} 1100 570 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1060 600 0 0 {name=l42 lab=ICG}
C {lab_pin.sym} 1100 630 0 1 {name=l43 lab=LIM}
C {lab_pin.sym} 1100 600 0 1 {name=l44 lab=VDDA}
T {limits the adaptive tail to about 8 ICG, so the amplifier stays under 1 uA at 10 uA} 1020 642 0 0 0.15 0.15 {}
C {hvp.sym} 1080 900 0 0 {name=MTA w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u}
C {lab_pin.sym} 1100 870 0 1 {name=l45 lab=LIM}
C {lab_pin.sym} 1060 900 0 0 {name=l46 lab=TAP}
C {lab_pin.sym} 1100 930 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 1100 900 0 1 {name=l48 lab=VDDA}
T {adaptive tail, IN/4: crossover and slew rate rise with the input, as the CGIN pole does} 1020 942 0 0 0.15 0.15 {}
C {hvp.sym} 720 900 0 0 {name=MBO w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u}
C {lab_pin.sym} 740 870 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 700 900 0 0 {name=l50 lab=ICG}
C {lab_pin.sym} 740 930 0 1 {name=l51 lab=BOOST}
C {lab_pin.sym} 740 900 0 1 {name=l52 lab=VDDA}
T {range-1 tail, 8 ICG: CGIN carries no sensor there, so the loop may be fast and its gate slews 0.5 V in about 5 us} 660 942 0 0 0.15 0.15 {}
C {hvp.sym} 720 1200 0 0 {name=MBS w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 740 1170 0 1 {name=l53 lab=BOOST}
C {lab_pin.sym} 700 1200 0 0 {name=l54 lab=RANGE2}
C {lab_pin.sym} 740 1230 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 740 1200 0 1 {name=l56 lab=VDDA}
T {opens the range-1 tail in range 2} 660 1242 0 0 0.15 0.15 {}
C {hvp.sym} 1440 300 0 0 {name=MRP w=3.8u l=8u ng=1 ad=1.292p as=1.292p pd=8.28u ps=8.28u}
C {lab_pin.sym} 1460 270 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1420 300 0 0 {name=l58 lab=ICG}
C {lab_pin.sym} 1460 330 0 1 {name=l59 lab=REP}
C {lab_pin.sym} 1460 300 0 1 {name=l60 lab=VDDA}
T {replica source: about 75 nA at tt, narrower than MBI because its drain sits 2 V lower} 1380 342 0 0 0.15 0.15 {}
C {hvn.sym} 1440 600 0 0 {name=MRS w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1460 570 0 1 {name=l61 lab=REP}
C {lab_pin.sym} 1420 600 0 0 {name=l62 lab=RANGE1}
C {lab_pin.sym} 1460 630 0 1 {name=l63 lab=CGIN}
C {lab_pin.sym} 1460 600 0 1 {name=l64 lab=VSS}
T {NMOS switch, so no PMOS drain sits on CGIN; off in range 2 with its gate at VSS, l=1u against drain-induced leakage} 1380 642 0 0 0.15 0.15 {}
C {hvp.sym} 1800 300 0 0 {name=MWT w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u}
C {lab_pin.sym} 1820 270 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1780 300 0 0 {name=l66 lab=TAP}
C {lab_pin.sym} 1820 330 0 1 {name=l67 lab=WAKE}
C {lab_pin.sym} 1820 300 0 1 {name=l68 lab=VDDA}
T {IN/8, compared with MWR at WAKE} 1740 342 0 0 0.15 0.15 {}
C {hvp.sym} 1800 600 0 0 {name=MWF w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1820 570 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 1780 600 0 0 {name=l70 lab=ICG}
C {lab_pin.sym} 1820 630 0 1 {name=l71 lab=WREF}
C {lab_pin.sym} 1820 600 0 1 {name=l72 lab=VDDA}
T {ICG/4} 1740 642 0 0 0.15 0.15 {}
C {hvn.sym} 1800 900 0 0 {name=MWD w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1820 870 0 1 {name=l73 lab=WREF}
C {lab_pin.sym} 1780 900 0 0 {name=l74 lab=WREF}
C {lab_pin.sym} 1820 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 900 0 1 {name=l76 lab=VSS}
T {diode for the wake reference} 1740 942 0 0 0.15 0.15 {}
C {hvn.sym} 2160 900 0 0 {name=MWR w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2180 870 0 1 {name=l77 lab=WAKE}
C {lab_pin.sym} 2140 900 0 0 {name=l78 lab=WREF}
C {lab_pin.sym} 2180 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2180 900 0 1 {name=l80 lab=VSS}
T {ICG/16: WAKE falls while the mirror carries well under the replica current, as after power-up} 2100 942 0 0 0.15 0.15 {}
C {hvp.sym} 2160 300 0 0 {name=MHB w=28u l=8u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u}
C {lab_pin.sym} 2180 270 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 2140 300 0 0 {name=l82 lab=ICG}
C {lab_pin.sym} 2180 330 0 1 {name=l83 lab=HB}
C {lab_pin.sym} 2180 300 0 1 {name=l84 lab=VDDA}
T {helper current, about 7 ICG: wakes the mirror gate in about 6 us instead of 50 us} 2100 342 0 0 0.15 0.15 {}
C {hvp.sym} 2160 600 0 0 {name=MWK w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2180 570 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 2140 600 0 0 {name=l86 lab=RANGE1}
C {lab_pin.sym} 2180 630 0 1 {name=l87 lab=WAKE}
C {lab_pin.sym} 2180 600 0 1 {name=l88 lab=VDDA}
T {holds WAKE high in range 2, so the helper never adds to the sensor current} 2100 642 0 0 0.15 0.15 {}
C {hvp.sym} 2520 300 0 0 {name=MHP w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2540 270 0 1 {name=l89 lab=HB}
C {lab_pin.sym} 2500 300 0 0 {name=l90 lab=WAKE}
C {lab_pin.sym} 2540 330 0 1 {name=l91 lab=OUT}
C {lab_pin.sym} 2540 300 0 1 {name=l92 lab=VDDA}
T {helper into the mirror input, off once WAKE is high} 2460 342 0 0 0.15 0.15 {}
C {capa.sym} 2900 0 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 2900 -30 0 0 {name=l93 lab=CGIN}
C {lab_pin.sym} 2900 30 0 0 {name=l94 lab=VSS}
T {wire load estimate, CGIN to T2} 2840 42 0 0 0.15 0.15 {}
C {capa.sym} 3100 0 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 3100 -30 0 0 {name=l95 lab=GATE}
C {lab_pin.sym} 3100 30 0 0 {name=l96 lab=VSS}
T {wire load estimate} 3040 42 0 0 0.15 0.15 {}
C {capa.sym} 3300 0 0 0 {name=CW3 m=1 value=10f}
C {lab_pin.sym} 3300 -30 0 0 {name=l97 lab=OUT}
C {lab_pin.sym} 3300 30 0 0 {name=l98 lab=VSS}
T {wire load estimate, OUT to the mirror} 3240 42 0 0 0.15 0.15 {}
