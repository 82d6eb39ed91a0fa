Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults they could show. A second reading of the plan added R15, and R16 was found while the mirror was sized. The table keeps each finding, the fix, and the test or run that covers it. A run named here is a bench in ``signoff/orcif.toml``, a make target, or a test under ``tests/``; where the part is not built yet, the finding is an open item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Range 1 at 0.9 uA gives events near 8 MHz. A two-flop synchroniser of PHASE aliases them, four seen periods never total 20 clocks, and the converter stays in range 1 reading about 15 nA. Windows recur near 16 and 24 MHz.
     - serious
     - The event domain keeps a Gray-coded event counter that the clock domain synchronises, so the up rule works on exact counts at any rate.
     - ``tests/rtl/ctrl_tb.sv`` (event trains at 4, 7.5, 8, 8.5, 16 and 20 MHz, each switching up within 2 us), run by ``make test``. The whole-circuit run at 0.9 uA with the clock running is not built yet (open item).
   * - R2
     - RST_N held low for 100 us with 10 nA flowing lets OUT run past VREFL to its rail. At release EV is already high, no edge comes, and the converter never recovers. Power-up with VDDA first, an input above range 2 and a bench started from a DC operating point end the same way.
     - serious
     - Reset parks IIN and holds the selected capacitor at its start levels. An overrange rule (EV high for 4 clocks) switches up in range 1 and in range 2 sets OVR and restores the active capacitor. Benches start from a reset pulse. The VDDA-side power-on hold is not built yet.
     - ``rsthold`` bench (row reset_recovery), ``ovr`` bench (row overrange_recovery), controller bench sequences for reset, overrange and FORCE (row controller_rules). In the ovr bench the converter keeps up with 20 uA in range 2, so OVR was never set there; the overrange path is exercised in the controller bench only. The power-on hold is an open item.
   * - R3
     - An up-switch at 80 nA moves IIN from VREFL to an NMOS gate voltage, so the 10 pF sensor gives 40 to 70% of a range-2 event to the mirror, and again at every change. A mirror woken from zero takes about 125 us, so the first range-2 period passes 625 clocks and the down rule fires at once.
     - serious
     - A PMOS common-gate stage holds IIN near VREFL. In range 1 its source is held at VREFL by the T2 hold switch, so it draws its replica current (about 70 nA) through the mirror and keeps it awake. T3 holds the mirror output at VREFL while open. The park switch acts only in reset.
     - ``frange`` bench (rows range_change_iin, 10 mV, and range_change_first_period, 5%).
   * - R4
     - At 10 uA, ss_hot, the OTA sources about 1.1 uA through C2, so S sits Iout/Gm1 below VREFL at every crossing and each event carries 1.1 to 2.6% more charge, breaking top_rate and nonlinearity.
     - serious
     - Gm1 of at least 150 uS at every corner; the swap switches open directly from EV, so the lost charge is set by crossing-to-break alone. The model carries Iout/Gm1 and the break time.
     - ``lin`` bench (rows top_rate and nonlinearity) at every corner. The model bench is not built yet (open item).
   * - R5
     - A 10:1 mirror of one output and ten input units of 100 um2 has a ratio sigma of 1.8%, so 20 samples stay within 5% only about three times in four.
     - serious
     - 40 input and 4 output units of 100 um2, each its own instance, with dummies.
     - ``ratio`` bench (row gain_ratio, 20 samples).
   * - R6
     - The ramp reads low by (1 + Cs/C1)/A0 while periods carry the swap injection instead, so at ff_hot ramp and period readings differ by 2.1 to 2.5%.
     - serious
     - The lin and floor benches read 10 nA both ways and scale every ramp reading by the ratio. The model applies the finite-gain term to ramp readings only.
     - ``lin`` bench at ff_hot (row nonlinearity); tests of the ramp scaling under ``tests/``.
   * - R7
     - A discriminator that inverts its output with RANGE keeps its offset in the same direction, so the offset enters the gain ratio twice.
     - minor
     - The discriminator exchanges its inputs with RANGE.
     - ``disc`` bench, both directions; ``ratio`` bench.
   * - R8
     - After a fast step to 400 nA, range-1 events still in the synchroniser leave after RANGE has changed and are scaled by 100.
     - minor
     - RANGE names the range in which each reported event was integrated.
     - ``tests/rtl/ctrl_tb.sv`` (step to 400 nA, each reported event checked against its range).
   * - R9
     - The claim that OUT does not jump at a range change is untrue.
     - minor
     - The charge discarded at a change stays within 100 fC at an up-switch and 1 pC at a down-switch, and the model counts it.
     - Model bench, not built yet (open item).
   * - R10
     - Settling to 0.1% in 300 ns in range 1 needs about 0.5 mS of gm and is not what matters, since charge on S is conserved.
     - minor
     - Settling is budgeted as S within 0.5 mV of its settled value at the next crossing.
     - ``lin`` bench at 80 nA and 10 uA.
   * - R11
     - A minimum swap switch in series with C2 puts a pole near 90 MHz against a crossover near 35 MHz and costs about 20 degrees.
     - minor
     - The C2 pair uses the wide gate ``tgw`` for every switch, and the loop bench counts its resistance.
     - ``loop`` bench (row loop_stability).
   * - R12
     - At 10 pA a 100 us ramp moves 1 fC, and ngspice's default abstol is 10% of the signal.
     - minor
     - Benches that read picoamperes set abstol to 1 fA or below and scale chgtol.
     - ``floor`` and ``lin`` decks.
   * - R13
     - The run time was estimated for lin alone; mismatch samples, conv, supply, the model and fault reruns may take one to three CPU hours.
     - minor
     - CI prints each run's CPU time, and faults aim at short benches. The gain_ratio samples run at tt only.
     - ``.ci/run`` (CPU time per bench run), README.
   * - R14
     - The discriminator's 6 ns at 12 uA was not shown by hand.
     - minor
     - The 10 ns row stays, judged at ss_hot by the disc bench. The bench was run at the other three corners once outside CI (3.2 to 5.6 ns, schematic).
     - ``disc`` bench (row disc_delay).
   * - R15
     - After an overrange in range 2 the down rule waited for an event that ends a normal period. At 100 pA a range-2 event takes up to 100 ms, and at ff_hot, with 5 pA of leakage into S, below about 50 pA it may never come, so the converter stays in range 2.
     - serious
     - The down rule is blocked only while EV is high or the capacitor is being restored, and the 625-clock count restarts when EV falls.
     - ``tests/rtl/ctrl_tb.sv`` (overrange followed by 40 nA, 100 pA and zero input, back to range 1 within 626 clocks of EV falling), run by ``make test`` and by the ``rules`` bench (row controller_rules).
   * - R16
     - A wide-swing cascode biased from a fixed VCASN must keep both the units and the input cascode saturated from 80 nA to 10 uA. At ff_hot the mirror gate sits at 0.31 V at 80 nA, while the cascode gate-source voltage moves by about 0.2 V over the range, so one of the two leaves saturation at an end of the range.
     - serious
     - The cascodes take their gate from the mirror gate itself (self-biased cascode), with W/L 150 times the units', so the unit drain voltage follows the current and stays equal on both sides. No cascode bias is needed.
     - Mirror ratio from the schematic: 9.98 to 9.99 from 100 nA to 10 uA at tt, ss_cold and ff_hot (dev sweep, see the mirror note); ``ratio`` and ``lin`` benches.
