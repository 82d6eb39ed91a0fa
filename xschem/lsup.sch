v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {hvn.sym} 0 0 0 0 {name=MN0 w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {VDDD inverter for the complement drive} 30 32 0 0 0.15 0.15 {}
C {hvp.sym} 360 0 0 0 {name=MP0 w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=VDDD}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDDD}
T {VDDD inverter: hv PMOS has little overdrive at 1.08 V} 390 32 0 0 0.15 0.15 {}
C {hvn.sym} 720 0 0 0 {name=MN1 w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=A}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {pull-down: must beat MP2 with only VDDD on its gate at ss_cold} 750 32 0 0 0.15 0.15 {}
C {hvn.sym} 1080 0 0 0 {name=MN2 w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=B}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {pull-down, same as MN1} 1110 32 0 0 0.15 0.15 {}
C {hvp.sym} 0 200 0 0 {name=MP1 w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=B}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VDDA}
T {cross-coupled load: long and narrow so the pull-downs win} 30 232 0 0 0.15 0.15 {}
C {hvp.sym} 360 200 0 0 {name=MP2 w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=B}
C {lab_pin.sym} 340 200 0 0 {name=l22 lab=A}
C {lab_pin.sym} 380 170 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 380 200 0 1 {name=l24 lab=VDDA}
T {cross-coupled load, same as MP1} 390 232 0 0 0.15 0.15 {}
C {hvn.sym} 720 200 0 0 {name=MN3 w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 740 170 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 700 200 0 0 {name=l26 lab=A}
C {lab_pin.sym} 740 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 740 200 0 1 {name=l28 lab=VSS}
T {output inverter on VDDA} 750 232 0 0 0.15 0.15 {}
C {hvp.sym} 1080 200 0 0 {name=MP3 w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1100 230 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1060 200 0 0 {name=l30 lab=A}
C {lab_pin.sym} 1100 170 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1100 200 0 1 {name=l32 lab=VDDA}
T {output inverter on VDDA} 1110 232 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -120 0 0 {name=p5 lab=OUT}
