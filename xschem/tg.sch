v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {hvn.sym} 0 0 0 0 {name=MN w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {hvp.sym} 200 0 0 0 {name=MP w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDDA}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -200 0 0 0 {name=p6 lab=VSS}
