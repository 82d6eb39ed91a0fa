v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {hvn.sym} 0 0 0 0 {name=MN w=\{wn\} l=0.45u ng=1 ad=\{wn*0.34u\} as=\{wn*0.34u\} pd=\{2*wn+0.68u\} ps=\{2*wn+0.68u\}}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {pull-down, wn from the instance for its load} 30 32 0 0 0.15 0.15 {}
C {hvp.sym} 360 0 0 0 {name=MP w=\{wp\} l=0.4u ng=1 ad=\{wp*0.34u\} as=\{wp*0.34u\} pd=\{2*wp+0.68u\} ps=\{2*wp+0.68u\}}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDDA}
T {pull-up, wp from the instance, about twice wn for equal edges} 390 32 0 0 0.15 0.15 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {opin.sym} -400 -180 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=VSS}
C {code_shown.sym} -400 -80 0 0 {name=sizes only_toplevel=false value=".param wn=0.5u wp=1u"}
T {default sizes: xschem writes no parameters on the .subckt line of a netlisted top cell, so they sit in a .param that an instance's wn and wp override in ngspice} -400 -100 0 0 0.15 0.15 {}
