Bias start-up pull-up in the supply ramp
========================================

Failure
-------

With the regulated common gate in place, the conv and iin benches stopped at tt with "timestep too small" at 5.32 us, just after the end of the supply ramp, while the converter was still held in reset (signoff sim dev runs, schematic). At the stop only one node moved fast: the middle node of the bias cell's start-up pull-up, a stack of four PMOS of 0.3 um / 150 um with their gates at VSS. That node sat at -4.5 V and jumped back by 1.7 V in one 43 ns step.

Cause
-----

While VDDA ramps, the channels of the long devices fill with holes, and the inner nodes of the stack can only supply them through the next device, which carries a few nanoamperes. The kit models then pull the inner nodes far below VSS (down to -12 V for a stack of three on its own, -10.5 V in the startup bench of the first cut), with no junction to stop them because the diffusions sit in n-wells at VDDA. The first cut passed its runs by chance of trajectory, and any change of load on the bias could move a converter run onto the stop.

Fix
---

The pull-up is one PMOS of 0.3 um / 150 um from VDDA to the start-up node, with no inner node. Its drain is clamped by the junction of the NMOS that pulls the start-up node low, so it dips to -0.29 V at most during the ramp. It draws about 150 nA more than the stack at tt (bias cell 2.46 uA against 2.32 uA), and the startup bench settles in 1.06 us instead of 6.78 us at tt (dev run of the startup bench with the single device, before the cg loop was added to it). The planted start-up fault still applies to the changed schematic.

The single device carries more current than the stack, and at ss_cold with VDDA at 3.0 V the start-up pull-down (then a quarter of MN1) could no longer hold the start-up node low. The kicker stayed on, the OTA bias settled only at 80 us on the 1 ms ramp and read 0.78 uA instead of 0.71 uA (startup bench, ss_cold, dev run). The pull-down is now as large as MN1, and the startup bench settles within 1.1 us at every corner on both ramps (dev runs of the final schematic).
