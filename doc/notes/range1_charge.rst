Range-1 charge per event
========================

Failure
-------

At tt the range-1 events carry 95.7 to 96.9 fC instead of 100 fC, alternating between C1a and C1b, while range-2 events carry 10.08 to 10.18 pC of input charge (conv bench, schematic). The gain ratio at 1 uA against 10 nA is therefore about 105.2 at nominal tt, above the specification's 105 before any mismatch, and the ratio bench's samples read 104.4 to 106.5.

What was seen
-------------

A 45 us run at tt with the plates probed (``build/dev``, not committed) shows S back at VREFL within 0.2 mV one microsecond after each swap, while the OUT plate of the new capacitor sits 42 mV below the level that the precharge and the integrated input predict. About 4 fC therefore reaches S in each swap from something other than the sensor. Candidates are the channel charge of the a-plate precharge switch when it opens, which lands on the isolated plate and joins S at the swap, and the swap switch closing onto S. One tg injects about 1.3 fC at tt, and its half-size dummies cancel open against close of the same switch only.

Fix
---

Not made yet. The next steps are to open the a-plate precharge switch before the b-plate one with the dummies on the plate side timed against it, and to measure the injection of each switch with drv driving it, before the range-2 side is touched.
