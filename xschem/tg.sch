v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {hvn.sym} 0 0 0 0 {name=MN w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {2 um: 1.0 to 1.8 kOhm at VREFL over the corners, about 1 fC left after the dummy} 30 32 0 0 0.15 0.15 {}
C {hvp.sym} 360 0 0 0 {name=MP w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDDA}
T {4 um: carries the top of the OUT swing, under 3 kOhm at 2 V} 390 32 0 0 0.15 0.15 {}
C {hvn.sym} 720 0 0 0 {name=MND w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=A}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=A}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {half of MN, on while MN is off: takes back the channel charge MN leaves on A} 750 32 0 0 0.15 0.15 {}
C {hvp.sym} 1080 0 0 0 {name=MPD w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=A}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=A}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDDA}
T {half of MP, same role for the holes of MP} 1110 32 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
