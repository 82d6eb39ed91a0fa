* switch driver: swap, precharge and steering enables from hv gate leaves
.subckt drv VDDA VSS EV PH R RST PRE S1A S1AB S1B S1BB S2A S2AB S2B S2BB
+ P1A P1AB P1B P1BB P2A P2AB P2B P2BB T1 T1B T23 T23B PK PKB

* hold and input complements
xholdn RST PRE holdn VDDA VSS nor2 wn=1u wp=4u
xhold holdn hold VDDA VSS inv
xrb R rb VDDA VSS inv
xphb PH phb VDDA VSS inv

* Phase latch, transparent while EV is low, so pl is the phase an event breaks. Hold
* leaves it alone: after a restore with EV still high it still tells the old phase.
xevb EV evb VDDA VSS inv
xload evb PH load VDDA VSS nand2
xkeep EV pl keep VDDA VSS nand2 wn=2u
xpl load keep pl VDDA VSS nand2

* break: EV opens the swaps of the member selected when it rose, except in hold
xnbrka EV keep nbrka VDDA VSS nand2 wn=2u
xbrka nbrka hold brka VDDA VSS nor2 wn=1u wp=6u
xbrkb keep hold brkb VDDA VSS nor2 wn=1u wp=6u

* Member requests. While one member is broken the other member's precharge request is
* withdrawn, so its precharge is open well before the toggled PH lets its swap close.
xfreea phb brkb freea VDDA VSS nor2
xfreeb PH brka freeb VDDA VSS nor2

* Precharge requests, active low. Each one needs its own swaps fully open and lets the
* swaps of the other member or range close.
xreqa freea S1AB S2AB reqa VDDA VSS nand3 wn=3u wp=2u
xreqb freeb S1BB S2BB reqb VDDA VSS nand3 wn=3u wp=2u
xreq1 R S1AB S1BB req1 VDDA VSS nand3 wn=3u wp=2u
xreq2 rb S2AB S2BB req2 VDDA VSS nand3 wn=3u wp=2u

* swap enables
xs1a reqb req2 brka S1A VDDA VSS nor3 wn=2u wp=4u
xs1ab S1A S1AB VDDA VSS inv wn=1u wp=4u
xs1b reqa req2 brkb S1B VDDA VSS nor3 wn=2u wp=4u
xs1bb S1B S1BB VDDA VSS inv wn=1u wp=4u
xs2a reqb req1 brka S2A VDDA VSS nor3 wn=4u wp=8u
xs2ab S2A S2AB VDDA VSS inv wn=4u wp=16u
xs2b reqa req1 brkb S2B VDDA VSS nor3 wn=4u wp=8u
xs2bb S2B S2BB VDDA VSS inv wn=4u wp=16u

* precharge enables, all closed in hold
xp1a reqa req1 holdn P1A VDDA VSS nand3 wn=3u wp=2u
xp1ab P1A P1AB VDDA VSS inv wn=1u wp=4u
xp1b reqb req1 holdn P1B VDDA VSS nand3 wn=3u wp=2u
xp1bb P1B P1BB VDDA VSS inv wn=1u wp=4u
xp2a reqa req2 holdn P2A VDDA VSS nand3 wn=8u wp=4u
xp2ab P2A P2AB VDDA VSS inv wn=4u wp=16u
xp2b reqb req2 holdn P2B VDDA VSS nand3 wn=8u wp=4u
xp2bb P2B P2BB VDDA VSS inv wn=4u wp=16u

* steering: T1 in range 1, T23 in range 2, PK in reset
xt1 req2 RST PK T1 VDDA VSS nor3 wn=2u wp=6u
xt1b T1 T1B VDDA VSS inv wn=1u wp=4u
xt23 req1 RST PK T23 VDDA VSS nor3 wn=2u wp=6u
xt23b T23 T23B VDDA VSS inv wn=1u wp=4u
xpkb RST T1B T23B PKB VDDA VSS nand3 wn=1.5u wp=2u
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
