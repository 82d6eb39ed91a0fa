v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=CGIN dir=inout}
L 4 -80 -70 -60 -70 {}
T {CGIN} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=SENSE dir=in}
L 4 -80 -50 -60 -50 {}
T {SENSE} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VREFL dir=in}
L 4 -80 -30 -60 -30 {}
T {VREFL} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RANGE1 dir=in}
L 4 -80 -10 -60 -10 {}
T {RANGE1} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RANGE2 dir=in}
L 4 -80 10 -60 10 {}
T {RANGE2} -55 4 0 0 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=VDDA dir=inout}
L 4 80 -70 60 -70 {}
T {VDDA} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=VSS dir=inout}
L 4 80 -50 60 -50 {}
T {VSS} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT dir=inout}
L 4 80 -30 60 -30 {}
T {OUT} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=ICG dir=inout}
L 4 80 -10 60 -10 {}
T {ICG} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=TAP dir=inout}
L 4 80 10 60 10 {}
T {TAP} 55 4 0 1 0.15 0.15 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -110 0 0 0.2 0.2 {}
