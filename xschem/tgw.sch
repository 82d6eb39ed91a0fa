v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {hvn.sym} 0 0 0 0 {name=MN w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {12 um in 2 fingers: under 300 Ohm at VREFL} 30 32 0 0 0.15 0.15 {}
C {hvp.sym} 360 0 0 0 {name=MP w=32u l=0.4u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDDA}
T {32 um in 4 fingers: with MN under 400 Ohm from 1.0 to 2.05 V, a 400 MHz pole with 1 pF} 390 32 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
