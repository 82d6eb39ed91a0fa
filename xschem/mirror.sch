v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=IN}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=OUT}
C {hvn.sym} 0 0 0 0 {name=MCI[9:0] w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=DIN}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cascode, gate at IN: W/L 150 times the units' keeps unit Vds at 50 to 180 mV without a bias} 60 -40 0 0 0.2 0.2 {}
C {hvn.sym} 0 150 0 0 {name=MI[39:0] w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 120 0 1 {name=l13 sig_type=std_logic lab=DIN}
C {lab_pin.sym} -20 150 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 180 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {100 um2 units, W/L 0.16 so IN stays above 0.3 V at 80 nA, ff_hot} 60 110 0 0 0.2 0.2 {}
C {hvn.sym} 400 0 0 0 {name=MCO w=50u l=2u ng=5 ad=11p as=11p pd=62.2u ps=62.2u}
C {lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {one of the input cascodes' size, so DOUT tracks DIN} 460 -40 0 0 0.2 0.2 {}
C {hvn.sym} 400 150 0 0 {name=MO[3:0] w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 120 0 1 {name=l21 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 380 150 0 0 {name=l22 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 180 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {4 units against 40: ratio sigma about 1.1% at A_VT 7 mV um} 460 110 0 0 0.2 0.2 {}
C {hvn.sym} 800 150 0 0 {name=MD[3:0] w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 820 120 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 150 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 180 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {row-end dummies, off} 860 110 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} 1100 -30 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1100 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {wire load estimate, OUT to T3} 1140 -10 0 0 0.2 0.2 {}
C {capa.sym} 1300 0 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 1300 -30 0 1 {name=l31 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1300 30 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {wire load estimate, IN from the cg drain} 1340 -10 0 0 0.2 0.2 {}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=TAP}
C {hvn.sym} 800 -150 0 0 {name=MTAP w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 820 -180 0 1 {name=l33 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 780 -150 0 0 {name=l34 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 -120 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -150 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {one unit, IN/40 for the cg amplifier's tail; outside the ratio, so no cascode} 860 -190 0 0 0.2 0.2 {}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=CMP}
C {hvn.sym} 800 -350 0 0 {name=MCMP w=4u l=25u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 820 -380 0 1 {name=l37 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 780 -350 0 0 {name=l38 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 -320 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -350 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {one unit, IN/40 through the range-2 threshold resistor at the top level} 860 -390 0 0 0.2 0.2 {}
