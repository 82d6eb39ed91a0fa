Floor under mismatch
====================

The floor bench reads 100 pA and 10 pA in range 1 from the OUT ramp over 100 us, scaled by the ratio of periods to ramp at 10 nA. With NMOS-only switches on S, the S plates, IIN and MOUT, an open switch on those nodes sees only the OTA offset across it, so mismatch moves the leakage into S very little. ``make floor-mismatch`` runs the bench at ff_hot with five mismatch samples (seeds 1 to 5), together with the nominal ff_hot runs of the floor rows. It is not part of CI, because the five runs take about 160 CPU seconds each.

Result
------

One run of ``make floor-mismatch`` on the schematic, with NMOS-only switches on every node at VREFL (T2 included) and the 10 nA reference ramp read 3 us to 6 us after the release:

.. list-table::
   :header-rows: 1

   * - Run at ff_hot
     - Error at 100 pA
     - Error at 10 pA
     - Ramp scale (V)
   * - nominal, 105 C
     - 0.58%
     - 4.9%
     - 0.987
   * - nominal, 70 C
     - 0.23%
     - 1.18%
     - 0.987
   * - five samples, 105 C
     - 0.63% to 1.66%
     - 5.3% to 6.1%
     - 0.982 to 1.006

Every sample meets the specification's floor row (10% at 100 pA) with a wide margin. At 10 pA and 105 C the samples read 5 to 6% off, about 0.5 pA, which is within the stretch row's 10% even at 105 C (that row is judged at 70 C).

An earlier run of the same target, with T2 still a transmission gate and the reference ramp read 1 us to 3 us after the release, read 4.6% to 36% at 100 pA. T2's PMOS drain leaked about 16 pA into IIN, and in two samples the OTA offset kept the sensor charging through the reference window, so the 100 pA and 10 pA readings were off by the same percentage. The ramp after an event is no better reference at ff_hot, because OUT is still recovering from the swap for more than a microsecond there (OUT slope 0.0998 V/us from 1 us to 3 us after an event against 0.1099 V/us from 3 us to 6 us).
