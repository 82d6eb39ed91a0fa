Loop bench operating point on the extracted core1
==================================================

Failure
-------

With core1 simulated from its capacitance-only extraction, the operating point of the first loop case (range 1, 10 nA, OUT 0.3 V above S) failed at tt and ss_cold. Newton, dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which cannot move current through the 1e12 H choke in its 10 us. At ss_cold that failed as well (``signoff sim`` dev run of the loop bench, extracted core1). The case failed three times there, for the ``op`` and for the operating point of each ac sweep, while the seven other cases converged, and the deck printed no phase margin. At tt the transient operating point left OUT near 0 V and S at 2.39 V, 2.69 V off target (plain ngspice, operating point only). The schematic core1 converged in every case at both corners.

Cause
-----

The discriminator's hysteresis stops gmin stepping. The runs below are plain ngspice on the run.sp of the ss_cold dev run, with the corner lines changed for the other corners, operating point only.

- With the schematic's solution given as a nodeset on every node, the extraction converges at once to the same point. The extracted devices match the schematic's, so the extraction only changes the path that Newton takes.
- With the discriminator's input tied to its own 1.3 V source instead of OUT, case 1 converges at ss_cold. With the hysteresis transistor (MH2) removed, all eight cases converge at tt and ss_cold.
- Solved afresh at each rshunt from 1 kOhm to 1 GOhm at ss_cold, the bench fails at 10 MOhm and 1 GOhm for both levels of range 1, and at 100 MOhm for 0.3 V. The discriminator alone, with OUT held at 1.3 V, converges at every rshunt from 1 MOhm to 10 GOhm, and so does the bench for case 1 with the discriminator input tied off (3 MOhm to 10 GOhm).
- In a DC sweep of core1 alone in range 1, EV falls at OUT = 1.039 V at ss_cold and 1.051 V at tt as OUT rises, so at the range-1 operating points (OUT 0.3 and 0.7 V above VREFL) the discriminator has one state, and the failing case is not bistable.

Gmin stepping starts with every node heavily loaded and on its way to the operating point takes the discriminator through EV high and back (fresh operating points with rshunt of 10 to 100 kOhm have EV at 1.7 to 2.8 V). Its whole chain, hysteresis current included, then switches within one gmin step, and that step needs more Newton iterations than ngspice allows it (itl2, 50 by default). Smaller steps cannot avoid the switching, so gmin stepping gives up. Whether a given case gets through depends on small differences of the path, such as the wiring capacitors (which change the pivot order even at DC), the solver or the nodesets.

Nodesets and the KLU solver therefore only moved the failure. Failing cases of the eight, in the op-only runs:

.. list-table::
   :header-rows: 1

   * - Deck
     - tt, extracted
     - tt, schematic
     - ss_cold, extracted
     - ss_cold, schematic
   * - as it was
     - 1
     - none
     - 1
     - none
   * - nodesets on OUT and LEV at VREFL + lev
     - none
     - none
     - none
     - 1, 2
   * - the same, and EV at 0 V
     - none
     - none
     - 1
     - 1
   * - nodesets on OUT and LEV, KLU
     - none
     - none
     - 2
     - 1, 3
   * - itl2=100
     - none
     - none
     - none
     - none
   * - itl2=75
     - none
     - not run
     - 1
     - not run

Every variant converged every case at ss_hot and ff_hot. ngspice solves the operating point afresh for each ac sweep and does not start from the previous ``op``, so an operating point found in steps cannot be handed to the sweeps. A large resistor in place of the choke was not taken, because the closure carries up to 1.0 uA (range 2 at 10 uA). The 50 mV check on OUT would then allow at most 50 kOhm, against 1.5 MOhm of C1 at the range-1 crossover.

Fix
---

The loop deck first set itl2=200, twice the least value that converged every case in both views at all four corners. Once the range-2 threshold network (note Range-2 top point after a reset) loaded the mirror, 200 no longer converged case 1 at ss_cold nor the cold crossings (tt_cold, ss_cold_high), and the deck now sets itl2=1000, with which every case converged at the four corners and the six crossing corners (``signoff sim`` dev runs and plain ngspice reruns of their run decks). The loop runs then took 191 to 421 CPU seconds in the clean-clone CI run of commit d65bfe6, against 69 to 102 s before, which is part of the CI budget overrun. A trial with the compensation unit drawing straight from VREFH in the loop deck and itl2=200 lost the operating point at ss_cold, tt_cold and ss_cold_rc_fast. The choke, the nodesets, the cases and the checks on the operating point (OUT against S + lev, CGIN against VREFL in range 2, the bias current) are unchanged, and no tolerance was relaxed.

Figures
-------

``signoff sim`` dev runs of the loop bench with itl2=200, before the threshold network, one run per corner. CPU time is the ngspice time of the run. The CI figures with itl2=1000 are in the README.

.. list-table::
   :header-rows: 1

   * - Corner, core1
     - pm1 deg
     - ugf1 MHz
     - pm2 deg
     - ugf2 MHz
     - pmcg_64n deg
     - pmcg_10u deg
     - pm_deg
     - CPU s
   * - tt, extracted
     - 123.41
     - 0.978
     - 71.65
     - 15.09
     - 72.52
     - 80.51
     - 71.65
     - 96
   * - ss_hot, extracted
     - 138.16
     - 1.515
     - 73.20
     - 11.71
     - 72.30
     - 81.70
     - 72.30
     - 81
   * - ss_cold, extracted
     - 120.18
     - 0.897
     - 72.80
     - 13.11
     - 76.57
     - 82.51
     - 72.80
     - 102
   * - ff_hot, extracted
     - 127.40
     - 1.073
     - 69.86
     - 17.16
     - 67.15
     - 77.82
     - 67.15
     - 69
   * - tt, schematic
     - 126.08
     - 1.156
     - 71.05
     - 15.60
     - 72.52
     - 80.51
     - 71.05
     - 85
   * - ss_cold, schematic
     - 122.62
     - 1.058
     - 72.21
     - 13.58
     - 76.56
     - 82.50
     - 72.21
     - 93

On the schematic at ss_cold the fix moved only the cg margin at 64 nA, from 76.55 to 76.56 degrees (crossover 6.777 to 6.780 kHz), against a dev run of the deck as it was. An earlier dev run of the deck at tt with KLU, which converged there on the extraction, gave the same 71.65 degrees. On the extraction at tt the range-1 margin reads 2.7 degrees lower than on the schematic (crossover 0.98 MHz against 1.16 MHz), and the range-2 margin 0.6 degrees higher. The larger limit costs CPU time, because gmin stepping then lengthens its steps more slowly. At ss_cold the extracted run took 102 s with itl2=200 and 65 s with itl2=100, and the schematic run 93 s and 59 s, against 58 s for the schematic with the deck as it was (itl2=100 in plain ngspice on the run.sp of the dev runs, same figures to four digits). The margin of 200 over the failing 75 was preferred to the 140 s it costs over the four corners.
