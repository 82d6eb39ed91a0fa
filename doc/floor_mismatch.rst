Floor under mismatch
====================

The floor bench reads 100 pA and 10 pA in range 1 from the OUT ramp over 100 us, scaled by the ratio of periods to ramp at 10 nA. With NMOS-only switches on S, the S plates, IIN and MOUT, an open switch on those nodes sees only the OTA offset across it, so mismatch moves the leakage into S very little. ``make floor-mismatch`` runs the bench at ff_hot with five mismatch samples (seeds 1 to 5), together with the nominal ff_hot runs of the floor rows. It is not part of CI, because the five runs take about 160 CPU seconds each.

Result
------

The samples below come from one run of ``make floor-mismatch`` on the schematic. The nominal run at ff_hot came from a separate ``signoff sim`` dev run of the same bench, because the target's own nominal runs were stopped before they ended. The dev copies of samples 3 and 4 replace T2 by sw, to separate the T2 leakage from the rest (plain ngspice, schematic).

.. list-table::
   :header-rows: 1

   * - Run at ff_hot
     - Error at 100 pA
     - Error at 10 pA
     - Ramp scale (V)
   * - nominal
     - 16.5%
     - 160%
     - 0.978
   * - sample 1
     - 16.4%
     - 160%
     - 0.984
   * - sample 2
     - 14.6%
     - 156%
     - 0.984
   * - sample 3
     - 36.0%
     - 202%
     - 0.834
   * - sample 4
     - 4.6%
     - 135%
     - 1.091
   * - sample 5
     - 15.1%
     - 157%
     - 0.978
   * - sample 3, T2 as sw
     - 19.0%
     - 16.8%
     - 0.823
   * - sample 4, T2 as sw
     - 9.9%
     - 10.6%
     - 1.092

The specification's floor row (10% at 100 pA) is missed in every sample. Two causes are visible.

T2 is still a tg whose PMOS drain sits on IIN, and it leaks about 16 pA into the sensor at ff_hot. This sets the nominal figure and samples 1, 2 and 5. With T2 as sw the nominal reading is within 0.6% (see the note Leakage into S at ff_hot).

In samples 3 and 4 the error is no longer a leakage. With T2 as sw, the errors at 100 pA and at 10 pA are about equal in percent, so the 100 pA and 10 pA ramps agree with each other and both differ from the 10 nA reference ramp. The reference ramp is taken 1 to 3 us after the release, while the sensor is still charging to the OTA offset through T1 and the slow loop that the sensor makes. With an offset of a few millivolts that charge is tens of femtocoulombs, as large as the 20 fC that the window integrates at 10 nA, and the OUT slope settles only about 3 us after the release (sample 3 reads 0.078 V/us from 1 to 2 us against 0.110 V/us from 4 to 8 us). In sample 4 the first event comes 3.4 us after the release, so the reference window cannot simply move later in the same segment. The reference ramp needs a window after the first event, when the sensor has settled.
