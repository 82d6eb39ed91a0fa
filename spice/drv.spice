* switch driver: swap, precharge and steering enables from hv gate leaves
.subckt drv VDDA VSS EV PH R RST PRE S1A S1AB S1B S1BB S2A S2AB S2B S2BB
+ P1A P1AB P1B P1BB P2A P2AB P2B P2BB T1 T1B T23 T23B PK PKB

* hold and input complements
* 1u/4u: drives the hold inverter and the four precharge gates; hold changes only in
* reset and restore, so its edge is not on the event path
xholdn RST PRE holdn VDDA VSS nor2 wn=1u wp=4u
* default 0.5u/1u: drives the two break gates' nor2 inputs, no timing on it
xhold holdn hold VDDA VSS inv
* default: feeds req2's three-high stack; break-before-make at a range change comes from
* the req interlocks, which wait for the swaps to open, not from this edge
xrb R rb VDDA VSS inv
* default: drives one nor2 input
xphb PH phb VDDA VSS inv

* Phase latch, transparent while EV is low, so pl is the phase an event breaks. Hold
* leaves it alone: after a restore with EV still high it still tells the old phase.
* default: drives one nand2 input of the latch
xevb EV evb VDDA VSS inv
* default 1u/1u: latch input gate, one load
xload evb PH load VDDA VSS nand2
* wn=2u: on the EV-to-break path, twice the default pull-down for the two-high stack
xkeep EV pl keep VDDA VSS nand2 wn=2u
* default: latch output, one load (keep)
xpl load keep pl VDDA VSS nand2

* break: EV opens the swaps of the member selected when it rose, except in hold
* wn=2u: on the EV-to-break path, as keep
xnbrka EV keep nbrka VDDA VSS nand2 wn=2u
* 1u/6u: the pull-up stack of two sets the break-release edge, so wide PMOS
xbrka nbrka hold brka VDDA VSS nor2 wn=1u wp=6u
* as brka, so both members break alike
xbrkb keep hold brkb VDDA VSS nor2 wn=1u wp=6u

* Member requests. While one member is broken the other member's precharge request is
* withdrawn, so its precharge is open well before the toggled PH lets its swap close.
* default 0.5u/2u: precharge request, not on the break path
xfreea phb brkb freea VDDA VSS nor2
* as freea
xfreeb PH brka freeb VDDA VSS nor2

* Precharge requests, active low. Each one needs its own swaps fully open and lets the
* swaps of the other member or range close.
* 3u/2u: three-high pull-down sets the edge that releases the other swaps
xreqa freea S1AB S2AB reqa VDDA VSS nand3 wn=3u wp=2u
* as reqa
xreqb freeb S1BB S2BB reqb VDDA VSS nand3 wn=3u wp=2u
* as reqa
xreq1 R S1AB S1BB req1 VDDA VSS nand3 wn=3u wp=2u
* as reqa
xreq2 rb S2AB S2BB req2 VDDA VSS nand3 wn=3u wp=2u

* swap enables
* 2u/4u: drives a sw (0.3u), a tg (NMOS 2u, dummy PMOS 2u) and the inverter
xs1a reqb req2 brka S1A VDDA VSS nor3 wn=2u wp=4u
* 1u/4u: drives a tg (PMOS 4u, dummy NMOS 1u) and two req gates
xs1ab S1A S1AB VDDA VSS inv wn=1u wp=4u
* as s1a
xs1b reqa req2 brkb S1B VDDA VSS nor3 wn=2u wp=4u
* as s1ab
xs1bb S1B S1BB VDDA VSS inv wn=1u wp=4u
* 4u/8u: twice the C1 driver; drives ten sw (0.3u), ten tg (NMOS 2u, dummy PMOS 2u) and the inverter
xs2a reqb req1 brka S2A VDDA VSS nor3 wn=4u wp=8u
* 4u/16u: drives ten tg (PMOS 4u, dummy NMOS 1u) and two req gates
xs2ab S2A S2AB VDDA VSS inv wn=4u wp=16u
* as s2a
xs2b reqa req1 brkb S2B VDDA VSS nor3 wn=4u wp=8u
* as s2ab
xs2bb S2B S2BB VDDA VSS inv wn=4u wp=16u

* precharge enables, all closed in hold
* 3u/2u: three-high pull-down, drives a sw (0.3u) and a tg (NMOS 2u, dummy PMOS 2u)
xp1a reqa req1 holdn P1A VDDA VSS nand3 wn=3u wp=2u
* 1u/4u: drives a tg (PMOS 4u, dummy NMOS 1u)
xp1ab P1A P1AB VDDA VSS inv wn=1u wp=4u
* as p1a
xp1b reqb req1 holdn P1B VDDA VSS nand3 wn=3u wp=2u
* as p1ab
xp1bb P1B P1BB VDDA VSS inv wn=1u wp=4u
* 8u/4u: three-high pull-down for ten sw (0.3u) and ten tg (NMOS 2u, dummy PMOS 2u)
xp2a reqa req2 holdn P2A VDDA VSS nand3 wn=8u wp=4u
* 4u/16u: drives ten tg (PMOS 4u, dummy NMOS 1u)
xp2ab P2A P2AB VDDA VSS inv wn=4u wp=16u
* as p2a
xp2b reqb req2 holdn P2B VDDA VSS nand3 wn=8u wp=4u
* as p2ab
xp2bb P2B P2BB VDDA VSS inv wn=4u wp=16u

* steering: T1 in range 1, T23 in range 2, PK in reset
* 2u/6u: drives the two sw of T1; changes only at a range change or reset
xt1 req2 RST PK T1 VDDA VSS nor3 wn=2u wp=6u
* 1u/4u: drives the hold of T1
xt1b T1 T1B VDDA VSS inv wn=1u wp=4u
* 2u/6u: drives the two 20u sw of T2, the sw of T3 and the range-2 tail switch of cg
xt23 req1 RST PK T23 VDDA VSS nor3 wn=2u wp=6u
* 1u/4u: drives the holds of T2 and T3, the T2 dummies and the replica and wake switches of cg
xt23b T23 T23B VDDA VSS inv wn=1u wp=4u
* 1.5u/2u: three-high pull-down; drives the park switch's PMOS side and the PK inverter
xpkb RST T1B T23B PKB VDDA VSS nand3 wn=1.5u wp=2u
* 1u/2u: drives the park switch's NMOS side and the T1 and T23 gates; reset only, not timed
xpk PKB PK VDDA VSS inv wn=1u wp=2u

* wire load estimates
cws1a S1A VSS 5f
cws1ab S1AB VSS 5f
cws1b S1B VSS 5f
cws1bb S1BB VSS 5f
cws2a S2A VSS 10f
cws2ab S2AB VSS 10f
cws2b S2B VSS 10f
cws2bb S2BB VSS 10f
cwp1a P1A VSS 5f
cwp1ab P1AB VSS 5f
cwp1b P1B VSS 5f
cwp1bb P1BB VSS 5f
cwp2a P2A VSS 10f
cwp2ab P2AB VSS 10f
cwp2b P2B VSS 10f
cwp2bb P2BB VSS 10f
cwt1 T1 VSS 5f
cwt1b T1B VSS 5f
cwt23 T23 VSS 10f
cwt23b T23B VSS 10f
.ends drv
