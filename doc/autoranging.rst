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

In the step run IIN stood near 1.28 V in range 2 (0.28 V above VREFL), so closing T1 at the down-switch put the sensor's surplus charge on C1. EV stuck high, the overrange rule switched back up 1.5 us later, and the converter waited in range 2 until the input rose. The times in the table are those at which RANGE changed on EVT. The regulated common gate is meant to remove this failure.

Both runs were repeated on the repaired converter (regulated common gate, NMOS-only switches, core1 simulated from its extraction, 1 fC charge tolerance) with the controller that tags each event on its EV edge, by ``make autorange`` at tt.

.. list-table::
   :header-rows: 1

   * - Run, stretch
     - First event in the expected range
     - Rate error
     - Largest gap (periods)
     - CPU (s)
   * - ``autorange_up``, 0.9 uA
     - 15.50 us after the release, in range 2
     - +0.25%
     - 1.01
     - 265
   * - ``autorange_step``, 1 uA
     - 14.25 us after the release, in range 2
     - +1.27%
     - 1.00
     - 759 (whole run)
   * - ``autorange_step``, 30 nA
     - 164.75 us after the step, in range 1
     - -1.23%
     - 1.05
     -
   * - ``autorange_step``, 30 nA to 1 uA
     - 13.00 us after the step, in range 2
     - 0.00%
     - 1.00
     -

The converter switched up at 0.9 uA, switched down after the step to 30 nA once the 625-clock count had run out, and switched up again at 1 uA, with no stall and every stretch within 1.3% of its input. An earlier ``signoff sim`` dev run of the step with the same controller, on the extraction of the earlier core1 layout and with the default charge tolerance, ran to its end and gave the figures below.

.. list-table::
   :header-rows: 1

   * - Stretch
     - First event in the expected range
     - Rate error
     - Largest gap (periods)
   * - 1 uA, range 2
     - 14.25 us after the release
     - 0.00%
     - 1.00
   * - 30 nA, range 1
     - 165.25 us after the step
     - -2.44%
     - 1.05
   * - 1 uA, range 2
     - 13.00 us after the step
     - 0.00%
     - 1.00

In that earlier run all 35 events were reported, each in the range in which it was integrated, including ten range-1 events at about 9 MHz that were still in the synchronisers at the up-switch. EVT is aligned to the clock and a range-2 period at 1 uA is 40 clocks, so the range-2 rates read exact.

The first-cut run also reported an event on EVT at 217.5 us with RANGE low, just after the down-switch. It was a crossing on C1 made by the sensor's surplus charge 28.6 ns after the down edge, so RANGE was right for it. The controller did report wrong ranges in two other cases, an event followed within the same clock by a change of FRANGE or by FORCE rising, and a range-1 crossing made just before an up-switch whose EV edge came after RSEL had changed. Both are fixed, as described in the note Range reported with an event near a range change. The controller testbench holds events from 2.4 clocks before to 1.6 clocks after the edge on which the down, up or overrange rule switches, a 9 MHz range-1 train whose last event comes 2 ns after the up edge, and events around changes of FORCE and FRANGE, and it checks the range reported with every event.
