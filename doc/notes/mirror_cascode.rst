Mirror cascode bias at ff_hot
=============================

Failure
-------

The first sizing of the range-2 mirror used a wide-swing cascode with a fixed gate voltage from the bias cell. A DC sweep of the input from 70 nA to 20 uA, with the output held at 1.0 V, showed the input cascode at 1.5 mV drain-source voltage at 80 nA and ff_hot, well inside its linear region, while at 20 uA the units had only 80 to 90 mV left. The mirror gate sits at 0.31 V at 80 nA and ff_hot, and the cascode gate-source voltage moves by about 0.2 V over the 125:1 current range, so no single cascode voltage keeps both the units and the cascodes saturated from 80 nA to 10 uA at every corner.

Fix
---

Each cascode takes its gate from the mirror gate itself, with a W/L about 150 times that of the units (50 um / 2 um against 4 um / 25 um). The unit drain voltage then follows the current (50 mV at 80 nA, about 180 mV at 10 uA) and is the same on the input and output sides, because both cascodes carry the same current density. The mirror needs no cascode bias. The same sweep on the schematic gives a ratio of 9.98 at 80 nA and 9.99 at 10 uA at tt, ss_cold and ff_hot, and the common-gate input stays within 4.4 to 5.0 mV of VREFL at 80 nA.
