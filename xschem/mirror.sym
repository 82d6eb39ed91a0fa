v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IN dir=inout}
L 4 -80 -30 -60 -30 {}
T {IN} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=OUT dir=inout}
L 4 -80 -10 -60 -10 {}
T {OUT} -55 -16 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VSS dir=inout}
L 4 80 -30 60 -30 {}
T {VSS} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=TAP dir=inout}
L 4 80 -10 60 -10 {}
T {TAP} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=CMP dir=inout}
L 4 80 10 60 10 {}
T {CMP} 55 4 0 1 0.15 0.15 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -70 0 0 0.2 0.2 {}
