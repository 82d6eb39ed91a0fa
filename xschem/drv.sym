v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -170 60 -170 {}
L 4 60 -170 60 170 {}
L 4 60 170 -60 170 {}
L 4 -60 170 -60 -170 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=VDDA dir=inout}
L 4 -80 -150 -60 -150 {}
T {VDDA} -55 -156 0 0 0.15 0.15 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=VSS dir=inout}
L 4 -80 -130 -60 -130 {}
T {VSS} -55 -136 0 0 0.15 0.15 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=EV dir=in}
L 4 -80 -110 -60 -110 {}
T {EV} -55 -116 0 0 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=PH dir=in}
L 4 -80 -90 -60 -90 {}
T {PH} -55 -96 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=R dir=in}
L 4 -80 -70 -60 -70 {}
T {R} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=RST dir=in}
L 4 -80 -50 -60 -50 {}
T {RST} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PRE dir=in}
L 4 -80 -30 -60 -30 {}
T {PRE} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=S1A dir=out}
L 4 -80 -10 -60 -10 {}
T {S1A} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=S1AB dir=out}
L 4 -80 10 -60 10 {}
T {S1AB} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=S1B dir=out}
L 4 -80 30 -60 30 {}
T {S1B} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=S1BB dir=out}
L 4 -80 50 -60 50 {}
T {S1BB} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=S2A dir=out}
L 4 -80 70 -60 70 {}
T {S2A} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=S2AB dir=out}
L 4 -80 90 -60 90 {}
T {S2AB} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=S2B dir=out}
L 4 -80 110 -60 110 {}
T {S2B} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=S2BB dir=out}
L 4 -80 130 -60 130 {}
T {S2BB} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=P1A dir=out}
L 4 -80 150 -60 150 {}
T {P1A} -55 144 0 0 0.15 0.15 {}
B 5 77.5 -152.5 82.5 -147.5 {name=P1AB dir=out}
L 4 80 -150 60 -150 {}
T {P1AB} 55 -156 0 1 0.15 0.15 {}
B 5 77.5 -132.5 82.5 -127.5 {name=P1B dir=out}
L 4 80 -130 60 -130 {}
T {P1B} 55 -136 0 1 0.15 0.15 {}
B 5 77.5 -112.5 82.5 -107.5 {name=P1BB dir=out}
L 4 80 -110 60 -110 {}
T {P1BB} 55 -116 0 1 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=P2A dir=out}
L 4 80 -90 60 -90 {}
T {P2A} 55 -96 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=P2AB dir=out}
L 4 80 -70 60 -70 {}
T {P2AB} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=P2B dir=out}
L 4 80 -50 60 -50 {}
T {P2B} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=P2BB dir=out}
L 4 80 -30 60 -30 {}
T {P2BB} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=T1 dir=out}
L 4 80 -10 60 -10 {}
T {T1} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=T1B dir=out}
L 4 80 10 60 10 {}
T {T1B} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=T2 dir=out}
L 4 80 30 60 30 {}
T {T2} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=T2B dir=out}
L 4 80 50 60 50 {}
T {T2B} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=T3 dir=out}
L 4 80 70 60 70 {}
T {T3} 55 64 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=T3B dir=out}
L 4 80 90 60 90 {}
T {T3B} 55 84 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=PK dir=out}
L 4 80 110 60 110 {}
T {PK} 55 104 0 1 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=PKB dir=out}
L 4 80 130 60 130 {}
T {PKB} 55 124 0 1 0.15 0.15 {}
T {@symname} 0 154 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -186 0 0 0.2 0.2 {}
