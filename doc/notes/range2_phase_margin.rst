Range-2 phase margin on the converter's own blocks
==================================================

Failure
-------

Once the loop bench instantiated core1, pair2, steer, cg and mirror as the converter wires them (in place of its own drawn copy with a 2 pF estimate for the mirror output on S), the range-2 integrator loop crossed over at 34 to 37 MHz with 48 to 51 degrees of phase margin at tt (``signoff sim`` dev run of the loop bench, schematic). Range 1 kept 134 degrees at 1.4 MHz.

Cause
-----

In range 2 the sensor sits behind the regulated common gate and the mirror output behind T3, so S carries only about 0.35 pF besides C2 and the feedback factor is near 0.75. The earlier copy placed 2 pF of mirror output directly on S, which held the feedback factor near 0.3 and the crossover near 15 MHz. At 35 MHz the resistance of the C2 swap switches and the OTA's folding poles cost the missing phase.

Fix
---

A 1 pF cap_cmim from S to VREFL in pair2 sets the range-2 feedback factor near 0.43. The loop bench then gives 72.3, 72.2, 71.0 and 67.2 degrees (minimum over both ranges and the cg loop) at ss_hot, ss_cold, tt and ff_hot, with the range-2 crossover at 12 to 18 MHz (dev runs of the loop bench, schematic). In range 1 the 10 pF sensor dominates the feedback factor, so the range-1 crossover moves only from 1.4 to 1.1 MHz at tt. Charge on S is conserved across the added capacitor, so the charge per event does not change.
