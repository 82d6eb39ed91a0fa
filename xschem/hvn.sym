v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist sg13_hv_nmos w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps"
template="name=M1
w=1u
l=1u
ng=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 8 -20 8 20 {}
L 4 4 -14 4 14 {}
L 4 -20 0 4 0 {}
L 4 8 -15 20 -15 {}
L 4 8 15 20 15 {}
L 4 20 -30 20 -15 {}
L 4 20 15 20 30 {}
L 4 12 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} 26 -8 0 0 0.2 0.2 {}
T {hvn @w/@l ng=@ng} 26 6 0 0 0.15 0.15 {}
