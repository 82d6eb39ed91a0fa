Regulated common gate settling
==============================

Failures
--------

The first cg had a fixed amplifier tail of about 9 nA and a 5.5 pF gate capacitor, which gave a crossover near 6 kHz at every current. Four failures followed from it, all in signoff sim dev runs of the schematic at tt:

- iin bench: after power-up the gate of MCG starts at 0 V and slews at tail current over gate capacitance (about 2.5 mV/us), so CGIN stayed 0.4 V below VREFL for about 200 us and the 64 nA point had not settled in its window.
- conv bench: the range-2 segment starts from reset with 1 uA, a step from the replica current. The loop settled in about 20 us and the sensor charge it held back fell into the measured periods, so range-2 events read 11.7% high (q2_err_pct), against 0.24% with the plain common gate.
- frange bench: the up-switch comes 17 us after the supply ramp. Neither the cg loop nor the mirror had reached its operating point, since the replica alone needs about 50 us to charge the 7 pF of mirror gate. IIN moved by 28.7 mV and the first range-2 period was 22.5% long.
- loop bench: the 10 GOhm shunt that the integrator runs need raised the nanoampere tail of the cg amplifier by about a third, so the cg crossover read 8.4 kHz at ff_hot instead of 6.2 kHz and the phase margin 61.8 degrees instead of 69.6 degrees.

Fixes
-----

- The tail follows the input (IN/4 from a tap unit on the mirror gate, limited to about 8 ICG), because the CGIN pole moves up with the current. The crossover is near 7 kHz at 64 nA and about 200 kHz at 10 uA.
- In range 1, where CGIN carries no sensor, a tail of 8 ICG is added, so the gate slews 0.5 V in about 5 us. The fixed tail was raised to ICG/16 and the TAP gates were made small, so that the loop recovers within a few microseconds when the range-1 tail is removed at an up-switch.
- A helper of about 7 ICG charges the mirror gate while the mirror carries less than half the replica current, in range 1 only.
- The cg runs of the loop bench shunt every node with 100 TOhm instead of 10 GOhm, and the deck sets the cg nodes for its operating point, which otherwise failed at ss_cold.

The figures after the fixes are in the cg design document. At a range change T2 also moves charge: when it closed or opened, IIN jumped by about 12 mV and 9 mV at tt, so dummies driven by T2B were added on IIN (half size) and CGIN (full size).
