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

Every switch on S, on the S plates of both pairs, on IIN and on MOUT is now the NMOS switch sw, with its gate at VSS when open, and no open switch on those nodes has more than the OTA offset across it. T1 is a T-switch whose middle node is held at VREFL, and T3 holds MOUT at VREFL while open. At ff_hot an open 0.3 um sw with 2 mV across it leaks 4 fA, against 19 pA with its gate at its source and 1 V across (single-device operating point, kit models). The switches on the OUT plates and the VREFH precharge keep their PMOS, because those nodes swing and no PMOS drain there reaches S.

The floor bench at ff_hot now reads 16.5% at 100 pA and 160% at 10 pA, and 6.0% and 56% at 70 C (signoff sim dev run, schematic). What remains is T2, a tg whose PMOS drain sits on IIN and leaks about 16 pA into the sensor. With T2 replaced by sw in a dev copy of the same deck, the readings at ff_hot are within 0.57% at 100 pA and 0.76% at 10 pA (plain ngspice, schematic). T2 is rebuilt with the regulated common gate.
