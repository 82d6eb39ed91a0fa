Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults they could show. A second reading of the plan added R15, and R16 was found while the mirror was sized. R17 to R28 come from the review of the first cut and of the revised plan, and R29 and R30 from the runs of the repaired converter. The table keeps each finding, the fix, and the test or run that covers it. A run named here is a bench in ``signoff/orcif.toml``, a make target, or a test under ``tests/``; where the part is not built yet, the finding is an open item in ``signoff/pending``.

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
     - ``tests/rtl/ctrl_tb.sv`` (event trains at 4, 7.5, 8, 8.5, 16 and 20 MHz, each switching up within 2 us), run by ``make test``; the ``logic`` bench (row logic_bench) replays the model's trains at the same rates into the RTL. The whole-circuit run at 0.9 uA with the clock running is `make autorange` (auto-ranging document).
   * - R2
     - RST_N held low for 100 us with 10 nA flowing lets OUT run past VREFL to its rail. At release EV is already high, no edge comes, and the converter never recovers. Power-up with VDDA first, an input above range 2 and a bench started from a DC operating point end the same way.
     - serious
     - Reset parks IIN and holds the selected capacitor at its start levels. An overrange rule (EV high for 4 clocks) switches up in range 1 and in range 2 sets OVR and restores the active capacitor. Benches start from a reset pulse. A VDDA-side power-on hold (cell ``por``) keeps drv in reset while VDDD is absent.
     - ``rsthold`` bench (row reset_recovery), ``ovr`` bench (row overrange_recovery), controller bench sequences for reset, overrange and FORCE (row controller_rules), and the ``logic`` bench with its reset test (rows logic_bench and logic_reset). In the ovr bench the converter keeps up with 20 uA in range 2, so OVR there comes from the fast rule of R27; the EV-high path is exercised in the controller bench and the logic bench. ``pwrup`` bench (row power_on_recovery): VDDA up 50 us before VDDD with 10 nA flowing.
   * - R3
     - An up-switch at 80 nA moves IIN from VREFL to an NMOS gate voltage, so the 10 pF sensor gives 40 to 70% of a range-2 event to the mirror, and again at every change. A mirror woken from zero takes about 125 us, so the first range-2 period passes 625 clocks and the down rule fires at once.
     - serious
     - The regulated common gate (cg) holds CGIN, and with T2 closed IIN, at VREFL. In range 1 a switched replica source of about 75 nA feeds CGIN, so the loop keeps running and the mirror stays awake. T3 holds the mirror output at VREFL while open. The park switch acts only in reset.
     - ``frange`` bench (rows range_change_iin, 10 mV, and range_change_first_period, 5%).
   * - R4
     - At 10 uA, ss_hot, the OTA sources about 1.1 uA through C2, so S sits Iout/Gm1 below VREFL at every crossing and each event carries 1.1 to 2.6% more charge, breaking top_rate and nonlinearity.
     - serious
     - Gm1 of at least 150 uS at every corner; the swap switches open directly from EV, so the lost charge is set by crossing-to-break alone. The model carries Iout/Gm1 and the break time.
     - ``lin`` bench (rows top_rate and nonlinearity) at every corner. The ``model`` bench takes Gm1 and the break delay from its block and converter runs at each corner and compares the model with five transistor points (row model_agreement).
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
     - ``tests/rtl/ctrl_tb.sv`` (step to 400 nA, and events around the edges of the down, up and overrange rules and changes of FORCE and FRANGE, each reported event checked against its range), and the ``logic`` bench, which compares the RANGE tag of every reported event with the model's.
   * - R9
     - The claim that OUT does not jump at a range change is untrue.
     - minor
     - The charge discarded at a change stays within 100 fC at an up-switch and 1 pC at a down-switch, and the model counts it.
     - ``make sweep`` (six decades with the controller's rules and the range-change losses, model) and the ``hyst`` bench, which runs the model's closed loop with the controller's rules (rows hysteresis and steady_range); results in the model document.
   * - R10
     - Settling to 0.1% in 300 ns in range 1 needs about 0.5 mS of gm and is not what matters, since charge on S is conserved.
     - minor
     - Settling is budgeted as S within 0.5 mV of its settled value at the next crossing.
     - ``lin`` bench at 80 nA and 10 uA.
   * - R11
     - A minimum swap switch in series with C2 puts a pole near 90 MHz against a crossover near 35 MHz and costs about 20 degrees.
     - minor
     - The C2 pair uses ten copies of each C1 switch (sw on the S side, tg on the OUT side), each its own instance, and 1 pF on S in pair2 holds the range-2 margin (note Range-2 phase margin).
     - ``loop`` bench on the converter's own blocks (row loop_stability).
   * - R12
     - At 10 pA a 100 us ramp moves 1 fC, and ngspice's default abstol is 10% of the signal.
     - minor
     - Benches that read picoamperes set abstol to 1 fA or below and scale chgtol.
     - ``floor`` deck (10 pA and 100 pA from ramps, abstol=1e-15, chgtol=1e-17). The ``lin`` deck reads 1 nA and 3 nA and keeps the default tolerances, which gave every point within 0.005 points of a run with the tight ones at tt (note CI budget).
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
   * - R17
     - In range 2 IIN stood at 1.40 V at 1 uA at tt (conv bench), because the plain common gate's source-gate voltage grows with its current; a photodiode forward biased by 0.4 V at 105 C conducts more than the signal.
     - serious
     - Regulated common gate (cg) holding CGIN at VREFL from 64 nA to 10 uA, with a switched replica source of about 75 nA in range 1 (design in ``doc/cg.rst``).
     - ``iin`` bench (project row iin_offset, 10 mV): 2.2 to 4.0 mV at the four corners on the extracted core. ``loop`` bench for the cg loop at 64 nA and 10 uA, ``startup`` bench for the cg loop. The ``frange`` rows still miss (open in ``signoff/pending``).
   * - R18
     - The floor bench read about 430 pA of leakage into S at ff_hot, from the PMOS drains of the transmission gates on S and the S plates.
     - serious
     - NMOS-only switches (sw) on every node at VREFL, T1, T2 and T3 as T-switches whose middle node is held at VREFL while open, so that no off device sees more than the OTA offset.
     - ``floor`` bench at ff_hot (row floor_100p): 0.56% on the extracted core. Five mismatch samples of it at ff_hot outside CI (``make floor-mismatch``): 0.63 to 1.66% (``doc/floor_mismatch.rst``).
   * - R19
     - Range-1 events carry about 96 fC at tt, so the gain ratio centres near 104 to 105 before mismatch.
     - serious
     - The S-side switches of C1 and their precharge are the same 0.3 um NMOS sw, whose channel charges cancel over one event (note Range-1 charge per event). In the layout the plate nodes are kept away from the complement gate tracks (note Range-1 charge with the extracted core).
     - ``conv`` at tt (project row range1_charge, 1%): 0.58% on the extracted core. ``ratio`` (row gain_ratio): 20 samples from 97.4 to 99.8.
   * - R20
     - The loop bench draws its own copy of the integrator, so its phase margin is not the product's.
     - serious
     - The loop bench instantiates core1, pair2, steer, cg and mirror as the converter uses them.
     - ``loop`` bench (row loop_stability).
   * - R21
     - CI took 23,400 CPU seconds of ngspice and 60 minutes on 8 cores; on a machine 1.5 times slower lin passed its 60-minute limit and CI failed.
     - serious
     - drv rebuilt as a SPICE level of hv gate leaves (156 devices, was 272); each long bench's maximum step chosen against a 20 ns run of it at tt; windows of one discarded interval and two measured periods. The budget per bench is in the note CI budget.
     - ``.ci/run`` prints each run's CPU time and the total; README keeps them.
   * - R22
     - At ss_hot and ss_cold the lin, conv and frange windows ended before the third event, and conv and ovr stopped with "timestep too small" at ss_cold.
     - serious
     - Windows sized from the slowest corner. The stop is a Newton failure at a step that holds a whole trip of the discriminator's output chain, from which ngspice retries with the kit's OSDI devices starting at the failed iterate. Keep-alive sinks in the discriminator moved the stops, and on the extracted core the post-layout model of the output device MQ brought them to every corner. Every converter deck now sets a charge tolerance of 1 fC, with which every run ends (notes Time step collapse at ss_cold and Time step stop with the extracted core).
     - Every transistor row at all four corners, in the whole ``signoff run``.
   * - R23
     - The cg PMOS with its well at VDDA needs its gate at -0.41 V for 64 nA at ss_cold.
     - serious
     - The cg device sits in its own n-well tied to CGIN.
     - ``iin`` bench at ss_cold (project row iin_offset).
   * - R24
     - At 64 nA and 105 C the cg loop keeps only 43 to 51 degrees with a 15 to 20 kHz crossover.
     - serious
     - Crossover set by a capacitor on the cg gate, 5 to 7 kHz at 64 nA in the loop bench. The amplifier tail follows the input, so the crossover rises with the CGIN pole at higher currents (about 200 kHz at 10 uA).
     - ``loop`` bench, cg loop at 64 nA and 10 uA (row loop_stability). The crossover at 10 uA (about 220 kHz) is above the plan's 10 kHz, listed as ``cg_crossover`` in ``signoff/pending``.
   * - R25
     - The range-1 deficit is a static loss from uncompensated NMOS channel charge of the C1 S-side switches.
     - serious
     - C1 S-side switches at 0.3 um, every C2 switch ten copies of the matching C1 switch (note Range-1 charge per event).
     - ``conv`` at tt (project row range1_charge), ``ratio`` (row gain_ratio).
   * - R26
     - Shrinking drv alone cannot bring CI to 10,000 CPU seconds.
     - serious
     - Budget built per bench as steps x cost x corners; windows of one discarded and two measured events; maximum step as long as a 20 ns reference run allows; the planted fault aims at the startup bench.
     - ``.ci/run`` CPU-time report; the note CI budget.
   * - R27
     - At 20 uA in range 2 the converter still converts, so the EV-high rule never fires and OVR is never set.
     - minor
     - OVR also set by two range-2 periods in a row of at most 3 clocks, and cleared by two longer ones or a range change (document Controller, section Overrange).
     - ``ovr`` bench: ovr_seen = 1 at 20 uA and overrange_recovery 7.21 to 18.43% at the four corners (clean-clone CI of commit 899e29a, extracted core1). Controller testbench cases, and the ``logic`` bench (row logic_bench).
   * - R28
     - With FORCE low and the clock running, the first cut cycles between the ranges after a down-switch, because IIN sits at 1.27 V in range 2 and closing T1 dumps the sensor's surplus charge onto C1.
     - serious
     - IIN held at VREFL in range 2 by the regulated common gate (R17, R23).
     - Auto-ranging whole-circuit runs up and down (``make autorange``, results in the auto-ranging document).
   * - R29
     - Drawn, core1 gave range-1 events 3.2% above 100 fC at tt, because the complement swap gate coupled 0.52 fF onto the S-side plate of each C1 and its whole swing stayed on the outgoing plate.
     - serious
     - Each top plate drops between its own precharge and swap switches, C1b mirrors C1a terminal by terminal, and the swap gate tracks run seven tracks away from the plates (note Range-1 charge with the extracted core).
     - ``conv`` at tt on the extracted core (project row range1_charge).
   * - R30
     - Since the regulated common gate went in, the range-2 rate at 10 uA reads 1.7 to 6.8% above the slope fitted at 1 uA, the worst at ff_hot. Its cause is the cg's recovery from the reset that opens each point of the lin bench; once settled, the 10 uA point is 2.3 to 2.5% low at every corner (OTA lag, VREFL drop, break delay).
     - serious
     - lin counts range-2 periods from 5 us after a release. A mirror unit (IN/40) through 63 kOhm from VREFH lowers the range-2 threshold in proportion to the input, taking back two thirds of the settled terms (note Range-2 top point after a reset).
     - ``lin`` bench (rows nonlinearity and top_rate): shortfall 1.14 to 1.37% at the four corners.
   * - R31
     - lin read its 10 nA reference ramp 1 to 3 us after a release, while S and IIN still settled, so at ss_hot the 1 nA and 3 nA points read 2.2 to 2.7% high and nonlinearity missed for a bench reason.
     - serious
     - Every ramp window of lin, the reference included, opens at least 3 us after the release (note Range-1 ramp reference read while S settles).
     - ``lin`` bench at every corner (row nonlinearity), and the known-answer test of the ramp reader with a settling transient in ``tests/test_posts_lin.py``.
   * - R32
     - An up-switch soon after power-up, before the cg loop and mirror wake, moves IIN by hundreds of millivolts.
     - serious
     - Datasheet: RST_N low 42 us after VDDA reaches 90%.
     - ``startup`` bench prints mirror_wake_us, unjudged; no bench tests the case.
