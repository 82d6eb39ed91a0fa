v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {hvn.sym} 0 0 0 0 {name=MN w=\{w\} l=0.45u ng=1 ad=\{w*0.34u\} as=\{w*0.34u\} pd=\{2*w+0.68u\} ps=\{2*w+0.68u\}}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {NMOS only: a node at VREFL carries no PMOS drain, whose junction leaks to VDDA; w from the instance} 30 32 0 0 0.15 0.15 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=VSS}
C {code_shown.sym} -400 -80 0 0 {name=sizes only_toplevel=false value=".param w=0.3u"}
T {default 0.3 um, near minimum: 6.8 to 11.8 kOhm at VREFL over the corners, 0.7 fC left on a 100 fF plate when it opens at tt; an instance's w overrides it} -400 -100 0 0 0.15 0.15 {}
