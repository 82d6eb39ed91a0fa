v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VDDA dir=inout}
L 4 -60 -30 -40 -30 {}
T {VDDA} -35 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VSS dir=inout}
L 4 -60 -10 -40 -10 {}
T {VSS} -35 -16 0 0 0.15 0.15 {}
B 5 57.5 -32.5 62.5 -27.5 {name=IOTA dir=inout}
L 4 60 -30 40 -30 {}
T {IOTA} 35 -36 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=IDISC dir=inout}
L 4 60 -10 40 -10 {}
T {IDISC} 35 -16 0 1 0.15 0.15 {}
B 5 57.5 7.5 62.5 12.5 {name=ICG dir=inout}
L 4 60 10 40 10 {}
T {ICG} 35 4 0 1 0.15 0.15 {}
B 5 57.5 27.5 62.5 32.5 {name=ICAS dir=inout}
L 4 60 30 40 30 {}
T {ICAS} 35 24 0 1 0.15 0.15 {}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -65 0 0 0.2 0.2 {}
