Range reported with an event near a range change
================================================

Failure
-------

In the first-cut ``autorange_step`` run at tt (``signoff sim`` dev run, schematic) the input fell from 1 uA to 30 nA at 62 us. The last range-2 event before that came at 59.80 us, and 625 clocks after the edge that took it in, on the clock edge at 216.75 us, the down rule switched to range 1 (RSEL was not saved, and the edge follows from the count and from IIN). EV rose at 216.779 us and the event left on EVT at 217.50 us with RANGE low. It was read as a range-2 event reported as range 1.

Cause
-----

The waveforms saved by that run (EV, EVT, RANGE and IIN) show that this event was integrated on C1 after the switch. IIN began to fall about 3 ns after the down edge, when T1 closed and the sensor, which the plain common gate had left 0.28 V above VREFL, began to empty onto S. EV rose 28.6 ns after the edge. The discriminator's delay is 5.01 ns at ss_hot (row disc_delay, schematic), so a crossing on C2 would have raised EV much earlier, and by then the C2 swap switches had opened. EV stayed high for 1.49 us and fell 15 ns after the edge at 218.25 us, the edge on which the overrange rule switches up after EV has been high on four edges. The next events came only after the input rose at 250 us, all in range 2, so the converter had waited in range 2 and not in range 1. The charge on C2 at the switch left with the capacitor, as it does at every down-switch, and the surplus on the sensor is finding R28 of the design review.

The controller did report wrong ranges in two other cases. The clock domain takes in an event two or three clocks after its EV edge, through the two flip-flops of the Gray count, and it took the event's range from the range register delayed by the same two flip-flops. That is exact at the pins for a change on a clock edge. While FORCE was high, however, the range came from FRANGE sampled on the edge that took the event in, so an event followed within the same clock by a change of FRANGE, or by FORCE rising, was reported with the later range.

The second case is a crossing made just before the analog side switches. Its EV edge reaches the controller a few nanoseconds after RSEL has changed, and the range register already holds the new range. A first version of the fix wrote RSEL itself into the event tags and so kept this fault. With it, ``autorange_step`` on the converter with the regulated common gate at tt (``signoff sim`` dev run, extraction of an earlier core1 layout) switched up on the edge at 21.25 us while range-1 events came at about 9 MHz. The tenth event reached EV 0.7 ns after that edge and was reported as range 2. With ten events in flight it also overwrote the tag of the sixth, which was reported as range 2 as well. The host would have read 20 pC where 200 fC came in. The former controller would have reported the tenth event in range 2 too.

Fix
---

The event domain writes the range on each rising EV edge into a four-entry tag register, at the low two bits of the event count. The clock domain reads each new event's tag once the count has crossed, and each event enters the queue with its own tag. This is the write side of an asynchronous FIFO, so no new clock domain is added. The tag is FRANGE while FORCE is high. Otherwise it is a copy of the range register taken on the falling clock edge, so a rule's change reaches the tags half a clock after its edge. No event of the new range can come that soon (the first range-2 period after an up-switch is at least 500 ns even at 20 uA), while every crossing made before the analog side switched reaches EV within a few nanoseconds. The range-register synchroniser is gone, and FRANGE keeps its own synchroniser for the range register alone.

Test
----

``tests/rtl/ctrl_tb.sv`` scores every event against the range it belongs to, which is RSEL at its EV edge, except that an event within half a clock after a rule's switch belongs to the old range. The sequences ``down race`` and ``up race`` place one event at 2.4, 1.4 and 0.4 clocks and 20 ns before, and at 20 ns, 75 ns, 0.6 and 1.6 clocks after, the edge on which the rule switches. At 2.4 clocks before, the event is taken in on that edge. ``overrange race`` does the same after EV has been held high long enough for the overrange rule to switch up. ``up-switch at 9 MHz`` repeats the run above, with the last event 2 ns after the up edge. ``FRANGE race`` and ``FORCE race`` place the event 60 ns, 1.24 and 2.24 clocks on either side of a change, and ``FRANGE change ... between two events of one clock`` puts a change between two events that are taken in together. The bench passes all 230 checks. The former controller fails 24 of them and the first version of the fix 14, among them the 9 MHz up-switch.
