OTA transconductance at ss_hot
==============================

Failure
-------

With an 8 uA tail the recycling folded cascode gave Gm1 of 144 uS at ss_hot, short of the 150 uS that the range-2 lag budget needs at every corner. The hv PMOS input pair reaches a gm/Id of only about 25 per volt here.

Fix
---

The tail was raised to 9 uA. Gm1 is then 168 uS at ss_hot, 180 uS at ss_cold, 204 uS at tt and 228 uS at ff_hot (open-loop check on the schematic). The OTA now draws 18.4 uA at tt, above the plan's 16 uA for it, and the total supply current is judged by the supply bench.
