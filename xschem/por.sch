v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {hvp.sym} 0 0 0 0 {name=MV w=0.3u l=150u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {pull-up, fully on while VDDD is absent and under 0.1 uA once VDDD is up, as narrow and long as the bias start-up devices} 30 32 0 0 0.15 0.15 {}
C {hvn.sym} 360 0 0 0 {name=MS w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=VDDD}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {VDDD sense, outweighs MV once VDDD passes about 0.7 V} 390 32 0 0 0.15 0.15 {}
C {hvn.sym} 1080 0 0 0 {name=MNA w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1100 -30 0 1 {name=l11 lab=N}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=A}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l14 lab=VSS}
T {nor of the hold and the shifted reset request, minimum} 1110 32 0 0 0.15 0.15 {}
C {hvn.sym} 1440 0 0 0 {name=MNB w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1460 -30 0 1 {name=l15 lab=N}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=REQ}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1460 0 0 1 {name=l18 lab=VSS}
T {nor, same as MNA} 1470 32 0 0 0.15 0.15 {}
C {hvp.sym} 1800 0 0 0 {name=MPA w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=N}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=A}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=P}
C {lab_pin.sym} 1820 0 0 1 {name=l22 lab=VDDA}
T {nor pull-up stack, four times MNA for the series pair} 1830 32 0 0 0.15 0.15 {}
C {hvp.sym} 0 200 0 0 {name=MPB w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=P}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=REQ}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=VDDA}
T {nor pull-up stack, same as MPA} 30 232 0 0 0.15 0.15 {}
C {hvn.sym} 360 200 0 0 {name=MNI w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 380 170 0 1 {name=l27 lab=RST}
C {lab_pin.sym} 340 200 0 0 {name=l28 lab=N}
C {lab_pin.sym} 380 230 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 380 200 0 1 {name=l30 lab=VSS}
T {output inverter, sized as the level shifter's output for the same RST load} 390 232 0 0 0.15 0.15 {}
C {hvp.sym} 720 200 0 0 {name=MPI w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 740 230 0 1 {name=l31 lab=RST}
C {lab_pin.sym} 700 200 0 0 {name=l32 lab=N}
C {lab_pin.sym} 740 170 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 740 200 0 1 {name=l34 lab=VDDA}
T {output inverter, as MNI} 750 232 0 0 0.15 0.15 {}
C {capa.sym} 1080 200 0 0 {name=CWA m=1 value=2f}
C {lab_pin.sym} 1080 170 0 0 {name=l35 lab=A}
C {lab_pin.sym} 1080 230 0 0 {name=l36 lab=VSS}
T {wire load estimate} 1100 232 0 0 0.15 0.15 {}
C {capa.sym} 1440 200 0 0 {name=CWN m=1 value=2f}
C {lab_pin.sym} 1440 170 0 0 {name=l37 lab=N}
C {lab_pin.sym} 1440 230 0 0 {name=l38 lab=VSS}
T {wire load estimate} 1460 232 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=REQ}
C {opin.sym} -400 -120 0 0 {name=p5 lab=RST}
