Leakage into S at ff_hot
========================

Failure
-------

The floor bench at ff_hot (3.6 V, 105 C) reads the 100 pA input about 5.3 times too high (err_100p_pct about 430) and the 10 pA input about 44 times too high, so about 430 pA leaks into S in the direction of the input (clean-clone CI run, schematic). The specification's floor row allows 10% at 100 pA.

Cause
-----

S carries the drain junctions of every switch that touches it: two tg swap switches of the C1 pair, two tgw swap switches of the C2 pair (NMOS 12 um, PMOS 32 um, chosen for the range-2 phase margin), T1 and T3. At 105 C on the fast corner their reverse leakage adds up to hundreds of picoamperes. The plan budgeted 5 pA.

Fix
---

Not made yet. The S side of the C2 pair needs a T-switch whose middle node is held at VREFL while open, or a small switch on S in series with the wide one, so that the wide junctions see no voltage across them. The other switches on S need the same treatment.
