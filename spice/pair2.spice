* range-2 integrator pair: ten 100 fF units a capacitor, ten C1 switches a switch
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

* Every switch is ten copies of its C1 counterpart, each its own instance, so that
* channel charge scales with the capacitor and cancels in the gain ratio.

* S-side swap and precharge, NMOS only
* 0.3u each, as the C1 S-side switches; ten in parallel give 0.7 to 1.2 kOhm at VREFL
xsa1_0 S a2a S2A VSS sw w=0.3u
xsa1_1 S a2a S2A VSS sw w=0.3u
xsa1_2 S a2a S2A VSS sw w=0.3u
xsa1_3 S a2a S2A VSS sw w=0.3u
xsa1_4 S a2a S2A VSS sw w=0.3u
xsa1_5 S a2a S2A VSS sw w=0.3u
xsa1_6 S a2a S2A VSS sw w=0.3u
xsa1_7 S a2a S2A VSS sw w=0.3u
xsa1_8 S a2a S2A VSS sw w=0.3u
xsa1_9 S a2a S2A VSS sw w=0.3u
xsa2_0 S a2b S2B VSS sw w=0.3u
xsa2_1 S a2b S2B VSS sw w=0.3u
xsa2_2 S a2b S2B VSS sw w=0.3u
xsa2_3 S a2b S2B VSS sw w=0.3u
xsa2_4 S a2b S2B VSS sw w=0.3u
xsa2_5 S a2b S2B VSS sw w=0.3u
xsa2_6 S a2b S2B VSS sw w=0.3u
xsa2_7 S a2b S2B VSS sw w=0.3u
xsa2_8 S a2b S2B VSS sw w=0.3u
xsa2_9 S a2b S2B VSS sw w=0.3u
* 0.3u each, as the C1 S-side precharge
xpa1_0 a2a VREFL P2A VSS sw w=0.3u
xpa1_1 a2a VREFL P2A VSS sw w=0.3u
xpa1_2 a2a VREFL P2A VSS sw w=0.3u
xpa1_3 a2a VREFL P2A VSS sw w=0.3u
xpa1_4 a2a VREFL P2A VSS sw w=0.3u
xpa1_5 a2a VREFL P2A VSS sw w=0.3u
xpa1_6 a2a VREFL P2A VSS sw w=0.3u
xpa1_7 a2a VREFL P2A VSS sw w=0.3u
xpa1_8 a2a VREFL P2A VSS sw w=0.3u
xpa1_9 a2a VREFL P2A VSS sw w=0.3u
xpa2_0 a2b VREFL P2B VSS sw w=0.3u
xpa2_1 a2b VREFL P2B VSS sw w=0.3u
xpa2_2 a2b VREFL P2B VSS sw w=0.3u
xpa2_3 a2b VREFL P2B VSS sw w=0.3u
xpa2_4 a2b VREFL P2B VSS sw w=0.3u
xpa2_5 a2b VREFL P2B VSS sw w=0.3u
xpa2_6 a2b VREFL P2B VSS sw w=0.3u
xpa2_7 a2b VREFL P2B VSS sw w=0.3u
xpa2_8 a2b VREFL P2B VSS sw w=0.3u
xpa2_9 a2b VREFL P2B VSS sw w=0.3u

* OUT-side swap, ten tg as the C1 OUT-side swap, dummies toward OUT
xsb1_0 OUT b2a S2A S2AB VDDA VSS tg
xsb1_1 OUT b2a S2A S2AB VDDA VSS tg
xsb1_2 OUT b2a S2A S2AB VDDA VSS tg
xsb1_3 OUT b2a S2A S2AB VDDA VSS tg
xsb1_4 OUT b2a S2A S2AB VDDA VSS tg
xsb1_5 OUT b2a S2A S2AB VDDA VSS tg
xsb1_6 OUT b2a S2A S2AB VDDA VSS tg
xsb1_7 OUT b2a S2A S2AB VDDA VSS tg
xsb1_8 OUT b2a S2A S2AB VDDA VSS tg
xsb1_9 OUT b2a S2A S2AB VDDA VSS tg
xsb2_0 OUT b2b S2B S2BB VDDA VSS tg
xsb2_1 OUT b2b S2B S2BB VDDA VSS tg
xsb2_2 OUT b2b S2B S2BB VDDA VSS tg
xsb2_3 OUT b2b S2B S2BB VDDA VSS tg
xsb2_4 OUT b2b S2B S2BB VDDA VSS tg
xsb2_5 OUT b2b S2B S2BB VDDA VSS tg
xsb2_6 OUT b2b S2B S2BB VDDA VSS tg
xsb2_7 OUT b2b S2B S2BB VDDA VSS tg
xsb2_8 OUT b2b S2B S2BB VDDA VSS tg
xsb2_9 OUT b2b S2B S2BB VDDA VSS tg

* OUT-side precharge to VREFL, ten tg as the C1 OUT-side precharge, dummies toward
* the plates; the node swings to VREFH, so it keeps its PMOS
xpb1_0 b2a VREFL P2A P2AB VDDA VSS tg
xpb1_1 b2a VREFL P2A P2AB VDDA VSS tg
xpb1_2 b2a VREFL P2A P2AB VDDA VSS tg
xpb1_3 b2a VREFL P2A P2AB VDDA VSS tg
xpb1_4 b2a VREFL P2A P2AB VDDA VSS tg
xpb1_5 b2a VREFL P2A P2AB VDDA VSS tg
xpb1_6 b2a VREFL P2A P2AB VDDA VSS tg
xpb1_7 b2a VREFL P2A P2AB VDDA VSS tg
xpb1_8 b2a VREFL P2A P2AB VDDA VSS tg
xpb1_9 b2a VREFL P2A P2AB VDDA VSS tg
xpb2_0 b2b VREFL P2B P2BB VDDA VSS tg
xpb2_1 b2b VREFL P2B P2BB VDDA VSS tg
xpb2_2 b2b VREFL P2B P2BB VDDA VSS tg
xpb2_3 b2b VREFL P2B P2BB VDDA VSS tg
xpb2_4 b2b VREFL P2B P2BB VDDA VSS tg
xpb2_5 b2b VREFL P2B P2BB VDDA VSS tg
xpb2_6 b2b VREFL P2B P2BB VDDA VSS tg
xpb2_7 b2b VREFL P2B P2BB VDDA VSS tg
xpb2_8 b2b VREFL P2B P2BB VDDA VSS tg
xpb2_9 b2b VREFL P2B P2BB VDDA VSS tg

* range-2 feedback factor: 1 pF from S to VREFL keeps the range-2 crossover near 15 MHz, where the
* C2 switches cost little phase; without it the loop crossed at 35 MHz with 48 degrees at tt.
* In range 1 the 10 pF sensor on S dominates, so this changes range 1 little.
xcs S VREFL cap_cmim w=25.8u l=25.8u

* wire load estimates
cw1 a2a VSS 10f
cw2 a2b VSS 10f
cw3 b2a VSS 15f
cw4 b2b VSS 15f
.ends pair2
