Range-1 ramp reference read while S settles
===========================================

Failure
-------

At ss_hot the lin bench read the 1 nA and 3 nA points 2.70% and 2.68% high after the gain fit at 10 nA, so the nonlinearity row missed there (clean-clone CI of commit d65bfe6, extracted core1). Every range-2 point was within 1.4% at every corner.

Cause
-----

The 1 nA and 3 nA points are read from the slope of OUT and scaled by the ratio of periods to slope at 10 nA. The 10 nA slope was read 1 to 3 us after the release of its reset, while S and IIN still settle from the release (S moves by about 0.16 mV over 0.2 to 3 us at ss_hot). That slope came out about 1.3% steep at ss_hot, against about 1.0% for the finite-gain term alone, so every ramp point read high by the difference. The ramp points themselves open 10 us (1 nA) and 3.3 us (3 nA) after their release, where S has settled.

Fix
---

Every ramp window of lin, the 10 nA reference included, opens at least 3 us after the release, and spans 0.2 V of OUT at the nominal slope (3 to 5 us at 10 nA). A known-answer test gives the 10 nA segment a settling transient that moves the 1 to 3 us slope by 2% and requires the ramp points within 0.2%.

Result: nonlinearity 1.14% at ss_hot with the 1 nA and 3 nA points at -0.04% and -0.05%, and 1.12% at tt, 1.00% at ss_cold and 1.25% at ff_hot, the worst point at every corner being 10 uA (``signoff sim signoff/orcif.toml lin`` dev runs at the four corners on commit 1b5a4bc, extracted core1).
