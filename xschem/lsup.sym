v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDDA dir=inout}
L 4 -80 -20 -60 -20 {}
T {VDDA} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDDD} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IN dir=in}
L 4 80 -20 60 -20 {}
T {IN} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 80 0 60 0 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
T {@symname} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -56 0 0 0.2 0.2 {}
