Discriminator delay through the drawn core
==========================================

Failure
-------

The first layout of core1 gave a discriminator delay of 24.0 ns at ss_hot in the core1_disc_delay row (``signoff run signoff/core1.toml``, extracted core), against 6.10 ns for the same bench on the schematic and the specification's 10 ns. LVS matched and DRC was clean.

Cause
-----

The discriminator runs its stages at a few microamperes, so femtofarads of wiring on its high-impedance nodes set the delay. In the first layout every terminal rose to its track on Metal2, the gate riser ran 0.22 um from the source and drain risers of the same device for up to 15 um, and the differential nets (D1 and D2, E1 and E2, INP and INM) lay on adjacent tracks. D1 carried 22 fF and D1 to D2 alone 5.3 fF.

Plain ngspice runs on the signoff run deck at ss_hot, with the extracted capacitors of chosen nets removed, showed where the time went. With no wiring capacitance at all the delay was 4.14 ns. In the layout that gave 10.17 ns, removing the capacitance of X and G2 saved 2.7 ns, of D1 and D2 1.2 ns, of E1 and E2 1.1 ns, of Y and XB 1.1 ns, and of EV 0.5 ns.

Fix
---

Each step below was judged by the same row on the extracted core.

.. list-table::
   :header-rows: 1

   * - Change
     - delay_ns at ss_hot
   * - first layout
     - 24.0
   * - gates on Metal4, S-side switch nets next to the NMOS row
     - 13.0
   * - tracks ordered by stage, the pair's nets apart
     - 10.8
   * - one track order for each section, a free track beside every high-impedance node
     - 10.17
   * - diode loads tied gate to drain on Metal1, the third stage placed around its mirror
     - 9.83

A placement that let PMOS devices stand over NMOS devices cut the area by 16% but raised the delay to 10.8 ns, because risers of unrelated nets then ran side by side, so it was dropped.

The margin left is 2%. A change of the discriminator that slows it, or more load on X and G2, will fail the row, and the remaining remedy is more current in the third stage rather than layout.
