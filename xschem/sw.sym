v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w"
template="name=X1 w=0.3u"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=inout}
L 4 -60 -20 -40 -20 {}
T {A} -35 -26 0 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=B dir=inout}
L 4 60 -20 40 -20 {}
T {B} 35 -26 0 1 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=EN dir=in}
L 4 -60 20 -40 20 {}
T {EN} -35 14 0 0 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
L 4 60 20 40 20 {}
T {VSS} 35 14 0 1 0.15 0.15 {}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -55 0 0 0.2 0.2 {}
