Range-1 charge per event
========================

Failure
-------

With transmission gates on every switch, the range-1 events carried 95.7 to 96.9 fC at tt instead of 100 fC, while range-2 events carried 10.08 to 10.18 pC of input charge (conv bench, schematic). The gain ratio therefore centred near 104 to 105 before mismatch. S came back to VREFL within 0.2 mV one microsecond after each swap, but the OUT plate of the new capacitor sat about 42 mV below the level that its precharge and the integrated input predict.

Cause
-----

The loss is static and comes from the S-side switches of the C1 pair. At 1.0 V the PMOS half of a tg is off, so the S-side swap acts as a bare NMOS. Its channel charge is drawn from S and the plate when it closes, and the part that sits on the plate side when it opens leaves with the outgoing capacitor and is lost at its precharge. The tg's half-size dummies sit toward S and cannot return that part. The precharge tg of the S plate, whose dummies face the plate, leaves a small positive charge on the incoming plate, which adds to the loss.

The charge each switch leaves on a 100 fF plate when it opens was taken from single-switch runs (plain ngspice, tt, 0.5 ns enable edges, the plate's far side held, S modelled as 350 fF behind 2 kOhm, schematic):

.. list-table::
   :header-rows: 1

   * - Switch
     - Left on the outgoing plate by the swap
     - Left on the incoming plate by the precharge
     - Change of the charge per event
   * - tg
     - -2.09 fC
     - +0.53 fC
     - -2.6 fC
   * - sw, 0.3 um
     - -0.71 fC
     - -0.68 fC
     - -0.03 fC

The tg pair accounts for 2.6 of the 3.4 fC that was missing.

Fix
---

The S-side swap and the S-plate precharge of C1 are both the NMOS switch sw at 0.3 um / 0.45 um, with no dummy. The electrons that the precharge switch leaves on the incoming plate join S at the swap and make up for those that the swap switch takes away on the outgoing plate, so the two cancel over one event without depending on the edge timing of drv. Every C2 switch is ten copies of its C1 counterpart, so the same cancellation holds in range 2 and any remainder scales with the capacitor.

Results
-------

All figures are from the schematic at tt. The net charge into S per swap is the capacitor voltage extrapolated back to the break, less its precharge level, times the capacitance read from the ramp slope (plain ngspice dev run of the whole converter, 20 ns maximum step). The recovery time is when S last leaves a 1 mV band around its level just before the swap.

.. list-table::
   :header-rows: 1

   * - Case
     - Net charge into S per swap
     - S back within 1 mV
   * - range 1, 10 nA
     - +0.29 fC
     - 314 ns
   * - range 1, 100 nA
     - 100.35 to 100.39 fC per event from the period
     - 208 to 226 ns
   * - range 2, 10 uA
     - -0.40 to -0.45 fC
     - 102 to 111 ns

While integrating, S sits +0.29 mV (10 nA), +1.65 mV (100 nA) and -7.38 mV (10 uA) from VREFL. These are the OTA's offset and its lag Iout/Gm1, not a swap disturbance, so the recovery is measured against the level before the swap. At 100 nA the charge per swap cannot be read from the ramp, because the sensor is still returning the charge it gave to the swap dip (see the note Swap recovery and the T1 resistance), so the period gives the charge per event instead, including about 0.3 fC of discriminator delay.

The conv bench at tt gives -0.25% in range 1 (row range1_charge 0.25%) and -0.11% in range 2 (plain ngspice on the run.sp of a ``signoff sim`` dev run, schematic). The deck as committed stopped with "timestep too small" at 7.36 us, inside the first reset, while the start-up stack of the bias cell switched. The figures come from the same run.sp once with a 20 ns maximum step and once at 200 ns with a 1 fF wire load on each start-up stack node of the bias cell, which gave the same figures to 0.001 points. At ff_hot both ranges read about 10% low (-10.4% and -10.2%) and at ss_hot about 10% high (+9.7% and +9.9%), because the capacitor corners scale C1 and C2 alike (signoff sim dev runs), so the row is held at tt only. The gain ratio at 1 uA against 10 nA, without mismatch at tt, is 100.14 (ratio deck, plain ngspice, with the same bias wire loads).
