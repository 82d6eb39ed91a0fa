* range-2 integrator pair: ten 100 fF units a capacitor, wide switches
.subckt pair2 S OUT VREFL S2A S2AB S2B S2BB P2A P2AB P2B P2BB VDDA VSS

* C2a and C2b, each ten C1 units in parallel so the range ratio rests on unit matching
xc2a0 a2a b2a cap_cmim w=8.11u l=8.11u
xc2a1 a2a b2a cap_cmim w=8.11u l=8.11u
xc2a2 a2a b2a cap_cmim w=8.11u l=8.11u
xc2a3 a2a b2a cap_cmim w=8.11u l=8.11u
xc2a4 a2a b2a cap_cmim w=8.11u l=8.11u
xc2a5 a2a b2a cap_cmim w=8.11u l=8.11u
xc2a6 a2a b2a cap_cmim w=8.11u l=8.11u
xc2a7 a2a b2a cap_cmim w=8.11u l=8.11u
xc2a8 a2a b2a cap_cmim w=8.11u l=8.11u
xc2a9 a2a b2a cap_cmim w=8.11u l=8.11u
xc2b0 a2b b2b cap_cmim w=8.11u l=8.11u
xc2b1 a2b b2b cap_cmim w=8.11u l=8.11u
xc2b2 a2b b2b cap_cmim w=8.11u l=8.11u
xc2b3 a2b b2b cap_cmim w=8.11u l=8.11u
xc2b4 a2b b2b cap_cmim w=8.11u l=8.11u
xc2b5 a2b b2b cap_cmim w=8.11u l=8.11u
xc2b6 a2b b2b cap_cmim w=8.11u l=8.11u
xc2b7 a2b b2b cap_cmim w=8.11u l=8.11u
xc2b8 a2b b2b cap_cmim w=8.11u l=8.11u
xc2b9 a2b b2b cap_cmim w=8.11u l=8.11u

* swap switches; the wide gate keeps the switch pole far above the range-2 crossover
xsa1 S a2a S2A S2AB VDDA VSS tgw
xsb1 OUT b2a S2A S2AB VDDA VSS tgw
xsa2 S a2b S2B S2BB VDDA VSS tgw
xsb2 OUT b2b S2B S2BB VDDA VSS tgw

* precharge, both plates to VREFL
xpa1 a2a VREFL P2A P2AB VDDA VSS tgw
xpb1 b2a VREFL P2A P2AB VDDA VSS tgw
xpa2 a2b VREFL P2B P2BB VDDA VSS tgw
xpb2 b2b VREFL P2B P2BB VDDA VSS tgw

* wire load estimates
cw1 a2a VSS 10f
cw2 a2b VSS 10f
cw3 b2a VSS 15f
cw4 b2b VSS 15f
.ends pair2
