Auto-ranging runs
=================

The transistor benches force the range. Two whole-converter runs let the controller choose it, from reset, with the 4 MHz clock running and FORCE low. They are make targets outside CI (``make autorange``), because the running clock makes them long. ``bench/autorange_post.py`` reads EVT and RANGE as a host would, scales each reported event by the charge of the range it names (100 fC in range 1, 10 pC in range 2), and judges each stretch of constant input after the first event in its expected range.

.. list-table::
   :header-rows: 1

   * - Run
     - Input
     - Expected
   * - ``autorange_up``
     - 0.9 uA from the release
     - switch up, then the right rate in range 2
   * - ``autorange_step``
     - 1 uA, 30 nA from 62 us, 1 uA again from 250 us
     - up, down about 625 clocks after the last range-2 event, up again, the right rate in each stretch and no stall

A stretch fails when RANGE is not the expected one at its end or fewer than three events come in that range.

Results
-------

The runs below are ``signoff sim`` dev runs at tt on the first cut (plain common gate, transmission gates on S), schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - CPU (s)
   * - ``autorange_up``
     - switched up; first range-2 event 22.3 us after the release; rate in range 2 within 0.13% of 0.9 uA; largest gap 1.01 periods
     - 141
   * - ``autorange_step``
     - failed: up at 40.5 us and down at 217.5 us as expected, but no event came in range 1 at 30 nA before the input rose again, so no rate could be read there
     - 359

In the step run IIN stood near 1.28 V in range 2 (0.28 V above VREFL), so closing T1 at the down-switch put the sensor's surplus charge on C1 and the converter stalled in range 1 until the input rose. The regulated common gate is meant to remove this failure. The runs have not been made on the repaired converter yet.

The same run shows a second fault, in the controller. The last range-2 event came at 216.78 us, at about the clock on which the 625-clock count since the event before it ran out. The down rule fired, and that event left on EVT at 217.5 us with RANGE already low, so a host would count 10 pC of input as 100 fC. RANGE must name the range in which each reported event was integrated, also when an event and the down rule meet in one clock. This is open, and the controller bench does not yet hold that case.
