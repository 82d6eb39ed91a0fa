v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {hvn.sym} 0 0 0 0 {name=MNA w=\{wn\} l=0.45u ng=1 ad=\{wn*0.34u\} as=\{wn*0.34u\} pd=\{2*wn+0.68u\} ps=\{2*wn+0.68u\}}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {parallel pull-down, wn from the instance} 30 32 0 0 0.15 0.15 {}
C {hvn.sym} 360 0 0 0 {name=MNB w=\{wn\} l=0.45u ng=1 ad=\{wn*0.34u\} as=\{wn*0.34u\} pd=\{2*wn+0.68u\} ps=\{2*wn+0.68u\}}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {parallel pull-down, same as MNA} 390 32 0 0 0.15 0.15 {}
C {hvn.sym} 720 0 0 0 {name=MNC w=\{wn\} l=0.45u ng=1 ad=\{wn*0.34u\} as=\{wn*0.34u\} pd=\{2*wn+0.68u\} ps=\{2*wn+0.68u\}}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=C}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {parallel pull-down, same as MNA} 750 32 0 0 0.15 0.15 {}
C {hvp.sym} 1080 0 0 0 {name=MPA w=\{wp\} l=0.4u ng=1 ad=\{wp*0.34u\} as=\{wp*0.34u\} pd=\{2*wp+0.68u\} ps=\{2*wp+0.68u\}}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=p1}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDDA}
T {series pull-up, wp from the instance, six times wn for the stack} 1110 32 0 0 0.15 0.15 {}
C {hvp.sym} 1440 0 0 0 {name=MPB w=\{wp\} l=0.4u ng=1 ad=\{wp*0.34u\} as=\{wp*0.34u\} pd=\{2*wp+0.68u\} ps=\{2*wp+0.68u\}}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=p1}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=B}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=p2}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VDDA}
T {series pull-up, same as MPA} 1470 32 0 0 0.15 0.15 {}
C {hvp.sym} 1800 0 0 0 {name=MPC w=\{wp\} l=0.4u ng=1 ad=\{wp*0.34u\} as=\{wp*0.34u\} pd=\{2*wp+0.68u\} ps=\{2*wp+0.68u\}}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=p2}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=C}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VDDA}
T {series pull-up, same as MPA} 1830 32 0 0 0.15 0.15 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=C}
C {opin.sym} -400 -140 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {code_shown.sym} -400 -40 0 0 {name=sizes only_toplevel=false value=".param wn=0.5u wp=3u"}
T {default sizes: xschem writes no parameters on the .subckt line of a netlisted top cell, so they sit in a .param that an instance's wn and wp override in ngspice} -400 -60 0 0 0.15 0.15 {}
