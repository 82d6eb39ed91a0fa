ORCIF datasheet
===============

ORCIF is an auto-ranging current-to-frequency converter IP for IHP SG13G2. It takes a sensor current from 100 pA to 10 uA into a virtual ground at VREFL and reports it to the host as a train of events of fixed charge, 100 fC each in range 1 and 10 pC each in range 2. A folded-cascode OTA integrates the input on one of two ping-pong feedback capacitors while the other is precharged, so no input charge waits on a reset. A SystemVerilog controller toggles the pair on every event and chooses the range from event counts taken against a 4 MHz clock. The analog part runs from VDDA (sg13_hv devices, 3.0 to 3.6 V), the controller from VDDD (1.08 to 1.32 V), over -40 to 105 C.

Block diagram
-------------

::

   IIN --+--[T1]----------------------------------+ S (virtual ground at VREFL)
         +--[T2]--[cg]--[mirror 10:1]--[T3]--------+    C1a C1b (100 fF), C2a C2b (1 pF),
         +--[park]--> VREFL                        |    swap and precharge switches
                                                   +--(-)
                                           VREFL --(+) OTA >--- OUT --> disc --> EV
   bias (constant-gm, start-up) --> OTA, disc, cg                |          |
   por (power-on hold) --> drv                                   |          |
   drv <-- lsup <-- ctrl (VDDD) <-- lsdn <-----------------------+----------+
    +--> swap, precharge and steering switches      CLK, RST_N, FORCE, FRANGE --> EVT, RANGE, OVR

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - bias
     - constant-gm cell with start-up, currents for the OTA, disc and cg
   * - ota
     - folded cascode with a PMOS input pair, holds S at VREFL
   * - core1
     - C1a and C1b with their swap and precharge switches, and the discriminator (the drawn core)
   * - pair2
     - C2a and C2b, each ten C1 units, with their switches
   * - steer
     - T1 (IIN to S, range 1), T2 (IIN to cg, range 2), T3 (mirror output to S), park (IIN to VREFL in reset)
   * - cg, mirror
     - regulated common gate holding IIN at VREFL in range 2, and the cascoded 10:1 NMOS mirror
   * - disc
     - preamplifier, gain stage and latch, comparing OUT with VREFL falling in range 1 and with VREFH rising in range 2
   * - drv
     - break-before-make drive of the swap, precharge and steering switches
   * - lsup, lsdn, por
     - level shifters between VDDD and VDDA, and the power-on hold
   * - ctrl
     - the controller (``rtl/ctrl.sv``), described in the controller document

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - IIN
     - in
     - VDDA
     - sensor current into the IP, 100 pA to 10 uA, held at VREFL
   * - VREFH, VREFL
     - in
     - VDDA
     - reference pair, 2.0 V and 1.0 V
   * - VDDA
     - supply
     -
     - 3.0 to 3.6 V
   * - VDDD
     - supply
     -
     - 1.08 to 1.32 V, controller only
   * - VSS
     - ground
     -
     - one ground for both domains
   * - CLK
     - in
     - VDDD
     - 4 MHz clock
   * - RST_N
     - in
     - VDDD
     - asynchronous reset, active low
   * - FORCE
     - in
     - VDDD
     - holds the range at FRANGE
   * - FRANGE
     - in
     - VDDD
     - forced range, 0 for range 1
   * - EVT
     - out
     - VDDD
     - high for one clock per reported event
   * - RANGE
     - out
     - VDDD
     - range in which the event on EVT was integrated, 0 for range 1
   * - OVR
     - out
     - VDDD
     - input above what range 2 converts

EVT, RANGE and OVR change on the rising edge of CLK and are sampled by the host on the next rising edge.

Operation
---------

Ping-pong integration
~~~~~~~~~~~~~~~~~~~~~

The input current flows into S, which the OTA holds at VREFL, and is integrated on the active capacitor of the selected pair. Its twin is meanwhile precharged with its S plate at VREFL and its output plate at the start level of the range. When OUT reaches the threshold the discriminator raises EV, drv opens the active swap switches at once, and the controller toggles PH, which closes the twin. The capacitor that leaves carries exactly C x (VREFH - VREFL) and is precharged in its turn, so integration never stops.

Ranges
~~~~~~

.. list-table::
   :header-rows: 1

   * - Range
     - Path
     - OUT
     - Charge per event at IIN
     - Rate
   * - 1
     - T1, directly onto C1 = 100 fF
     - falls from VREFH to VREFL
     - 100 fC
     - 1 kHz at 100 pA to 1 MHz at 100 nA
   * - 2
     - T2, cg and the 10:1 mirror, onto C2 = 1 pF
     - rises from VREFL to VREFH
     - 10 pC
     - 10 Hz at 100 pA to 1 MHz at 10 uA

The host reconstructs the input as the sum of the reported events, each weighted by the charge of the range on RANGE, over the measurement time. The gains are left to host calibration. Untrimmed, the ratio of the range gains is 100 within 5% (row gain_ratio).

Range rules
~~~~~~~~~~~

The controller counts clocks at the rising edge of CLK (250 ns). It takes in an event on the third rising edge after it, behind a two-flop synchroniser of a Gray-coded event count, so every event is counted at any rate.

.. list-table::
   :header-rows: 1

   * - Rule
     - Condition
     - Input current at nominal charge per event
     - Action
   * - up
     - range 1, four complete periods totalling at most 20 clocks (5 us)
     - 80 nA and above
     - range 2 from the edge that takes in the fifth event
   * - down
     - range 2, 625 clocks (156.25 us) since the last event or the up-switch
     - 64 nA and below
     - range 1 from that edge
   * - overrange
     - the synchronised EV level high on four consecutive edges
     - OUT stuck past its threshold
     - in range 1, up at once, and in range 2, OVR = 1 and one RESTORE clock
   * - fast
     - range 2, two periods in a row of at most 3 clocks each
     - above about 13 uA (from 11.4 uA with some periods)
     - OVR = 1 on the edge that takes in the second

The thresholds give a hysteresis of (80 nA - 64 nA) / 80 nA = 20% of the up-switch current. The currents in the table hold at the nominal charge per event, 100 fC in range 1 and 10 pC at IIN in range 2. The rules count clocks, so the currents move in proportion to the charge per event, which follows the MIM capacitor corner: the events lay 10.77%, 10.76% and 10.56% away from their nominal charge at ss_hot, ss_cold and ff_hot (row function_corners), and the switch currents move with them. The hysteresis, a ratio of the two switch currents, does not. Periods that begin at reset, at a range change or while the range is forced are never counted.

Range-change losses
~~~~~~~~~~~~~~~~~~~

A range change falls inside a period. OUT moves to the start level of the new range, and the charge already integrated leaves with the old capacitor. At an up-switch that is at most 100 fC, 1% of a range-2 event. At a down-switch it is at most one range-2 event (1 pC on C2, 10 pC at the input). The sensor and the range-1 replica source of cg exchange places at CGIN at every change, which moves IIN for a few tens of microseconds (rows range_change_iin and range_change_first_period). An up-switch that comes after power-up before the cg loop has settled moves IIN by some hundreds of millivolts at every corner, not only at ss_cold, and the 10 pF sensor then gives up a few picocoulombs, a large part of a range-2 event; the frange testbench at ss_cold, whose up-switch comes 17.5 us after VDDA reaches 90%, before the 22.2 us that the cg loop needs there, read 302.1 mV (row range_change_iin). An up-switch after the cg loop has settled but before the mirror is awake disturbs the first range-2 period: at tt the frange up-switch comes before the mirror's 28.6 us, and the row range_change_first_period read 8.17%. Figures from the clean-clone CI run of commit 899e29a (extracted core1) and, for the settling times, the startup testbench (schematic, regulated common gate document). Reset and power-on hold gives the reset time that avoids both.

Event reporting
~~~~~~~~~~~~~~~

Each event taken in enters a queue of 64 behind the event on EVT, tagged with the range in which it was integrated. EVT rises on the third clock edge after the event when the queue is empty, and stays high on consecutive clocks while events arrive faster than one per clock, so the host counts clocks with EVT high, not EVT edges. RANGE holds the range of the last reported event while EVT is low. Only range-1 trains above 4 MHz before an up-switch, or a range forced to 1 with an input far above 80 nA, fill the queue. Events that do not fit are lost without a flag.

Reset and power-on hold
~~~~~~~~~~~~~~~~~~~~~~~

RST_N low parks IIN at VREFL, holds the selected capacitor at its start levels, clears PH, the event count and the queue, and sets range 1. EVT, RANGE, OVR and RESTORE are known as soon as RST_N is low, with or without the clock, and the clock domain leaves reset on the second rising edge after RST_N rises. The power-on hold (cell ``por``, on VDDA) keeps drv in reset while VDDD is absent, whatever the level shifters show, and releases it once VDDD passes 0.47 to 0.67 V depending on the corner (DC sweep of its sense pair in plain ngspice, power-on hold document). VDDA can therefore come up long before VDDD. The power-on hold is described in its own document.

The power-on hold senses VDDD alone and does not wait for the analog blocks. Hold RST_N low after VDDA is up until the cg loop and the mirror are awake: at least 42 us after VDDA reaches 90% of its level. The mirror woke 20.6 to 41.9 us after that point, the latest at ss_cold, and the cg loop settled in 9.8 to 22.2 us (startup testbench at the four corners, schematic, regulated common gate document). In reset the converter sits in range 1 with the replica source and the wake-up helper of cg running, so an up-switch after that time meets both awake.

RST_N must also rise only after VREFH and VREFL have settled. A release against references still moving can leave EV high with OUT past its threshold. Only the overrange rule clears such an EV, by a restore, or by an up-switch in range 1 with FORCE low, and the rule runs on the clock: with the clock stopped no event comes and IIN drifts away from VREFL.

FORCE and FRANGE
~~~~~~~~~~~~~~~~

With FORCE high the range equals FRANGE through gates alone, neither range rule acts, and the clock may stop. Every transistor testbench runs this way. With the clock stopped the overrange rule does not run either, so nothing clears an EV left high, for example by a release before the references settled (Reset and power-on hold). FORCE must fall while the clock runs and at least three clocks after FRANGE last changed, so that the range register already holds the forced range.

Overrange
~~~~~~~~~

OVR tells the host that the input lies above range 2, where the events no longer measure it. It is set in two ways.

EV that stays high means that OUT did not return to its start level, for example after a reset held with current flowing. In range 1 the overrange rule switches up. In range 2 it sets OVR and raises RESTORE for one clock, and drv precharges the active capacitor and swaps it back in, every fourth clock while EV stays high. A range forced to 1 restores without setting OVR.

Above about 13 uA the converter still converts in range 2 and EV clears after each event, so the fast rule sets OVR from the event count instead, once two range-2 periods in a row last at most 3 clocks (750 ns). It raises no RESTORE. OVR clears once two range-2 periods in a row have each lasted more than 3 clocks and EV is low again, and at every range change.

Specification
-------------

Every row of the specification and every row the project adds is listed below with its limit and its figure per corner. The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 105 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 105 C), with the passives and VDDD following the process. The figures hold for a sensor of 10 pF with 100 GOhm to VREFL, the sensor of every transistor testbench, and for no other. The second pole of the cg loop sits at CGIN, where the sensor capacitance meets MCG, so a larger sensor moves it down. A 100 pF sensor puts it ten times lower, near 1.8 kHz at 64 nA and 105 C against a crossover of 5 to 7 kHz, and the cg loop then fails the 60 degrees of phase margin of row loop_stability. No project testbench runs a sensor other than 10 pF. A figure in parentheses was printed but not judged at that corner.

The figures come from one run of ``.ci/run`` on a clean clone with an empty HOME on 2026-12-24, commit 899e29a (``signoff run signoff/orcif.toml`` and ``signoff run signoff/core1.toml``). In that run every transistor testbench simulates core1 from its capacitance-only extraction and every other analog block from its schematic, which the Source column calls "extracted core1"; the disc testbench runs the discriminator alone from its schematic. The controller ran as its RTL under Icarus inside ngspice, with the 1.36 ns output delay of the routed controller. The model rows run the Python model on parameters that the model and hyst testbenches extract from their own transistor runs at each corner. The hysteresis figure is given as the narrowest and widest band over four clock phases, both judged.

.. list-table::
   :header-rows: 1
   :widths: 22 12 9 9 9 9 14 8

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - function_tt: charge per event against nominal, both ranges
     - 5% at tt
     - 0.81%
     -
     -
     -
     - extracted core1
     - met
   * - function_corners: every event within its nominal charge
     - 20%
     - 0.81%
     - 10.77%
     - 10.76%
     - 10.56%
     - extracted core1
     - met
   * - supply_current: VDDA current less the input and its copy
     - 40 uA at tt
     - 33.5 uA
     -
     -
     -
     - extracted core1
     - met
   * - disc_delay: 1 V/us crossing to the latched EV
     - 10 ns at ss_hot
     -
     - 6.11 ns
     -
     -
     - schematic
     - met
   * - core1_disc_delay: the same through the extracted core alone
     - 10 ns at ss_hot
     -
     - 9.83 ns
     -
     -
     - extracted core1
     - met
   * - loop_stability: integrator and cg phase margin, both ranges
     - at least 60 deg
     - 71.7 deg
     - 72.3 deg
     - 72.8 deg
     - 67.2 deg
     - extracted core1
     - met
   * - bias_startup: supply at 90% to bias within 5%
     - 50 us
     - 14.8 us
     - 16.6 us
     - 22.2 us
     - 9.8 us
     - extracted core1
     - met
   * - nonlinearity: 1 nA to 10 uA after a one-point fit in each range
     - 2%
     - 1.12%
     - 1.14%
     - 1.00%
     - 1.25%
     - extracted core1
     - met
   * - top_rate: 10 uA below the range-2 slope from 100 nA
     - 2% at ss_hot
     - (1.25%)
     - 1.14%
     - (1.14%)
     - (1.37%)
     - extracted core1
     - met
   * - floor_100p: reading at 100 pA against the range-1 fit
     - 10% at ff_hot
     -
     -
     -
     - 0.58%
     - extracted core1
     - met
   * - floor_10p (stretch): reading at 10 pA, 70 C
     - 10% at ff_hot
     -
     -
     -
     - 1.65%
     - extracted core1
     - printed
   * - gain_ratio: range-1 over range-2 gain, 20 mismatch samples
     - 95 to 105
     - 97.00 to 99.42
     -
     -
     -
     - extracted core1
     - met
   * - hysteresis: (up - down switch current) / up
     - 10 to 30%
     - 17.3 to 18.3%
     - 17.0 to 17.3%
     - 17.1 to 18.2%
     - 17.2 to 18.9%
     - model, gains from extracted core1
     - met
   * - steady_range: changes over 100 events 5% inside a threshold
     - 0
     - 0
     - 0
     - 0
     - 0
     - model, gains from extracted core1
     - met
   * - model_agreement: model against transistor rate, five currents
     - 3%
     - 0.60%
     - 0.81%
     - 0.70%
     - 0.71%
     - model and extracted core1
     - met
   * - logic_bench: controller against the model
     - 0
     - 0
     -
     -
     -
     - RTL, Icarus
     - met
   * - logic_reset: outputs unknown after reset
     - 0
     - 0
     -
     -
     -
     - RTL, Icarus
     - met
   * - flow_clean: routing DRC and antenna violations
     - 0
     - 0
     -
     -
     -
     - routed ctrl
     - met
   * - flow_setup: worst setup slack, slow Liberty corner, 5% derate
     - at least 0 ns
     - 39.0 ns
     -
     -
     -
     - routed ctrl
     - met
   * - flow_hold: worst hold slack, fast Liberty corner, 5% derate
     - at least 0 ns
     - 0.085 ns
     -
     -
     -
     - routed ctrl
     - met
   * - range_change_iin (own row): IIN excursion at a FRANGE step, 72 nA
     - 10 mV
     - 10.2 mV
     - 29.1 mV
     - 302.1 mV
     - 23.6 mV
     - extracted core1
     - open
   * - range_change_first_period (own row): first range-2 period after the up-switch
     - 5%
     - 8.17%
     - 2.81%
     - 37.4%
     - 2.06%
     - extracted core1
     - open
   * - iin_offset (own row): IIN against VREFL at 10 nA, 64 nA, 1 uA, 10 uA
     - 10 mV
     - 2.43 mV
     - 3.96 mV
     - 2.79 mV
     - 2.20 mV
     - extracted core1
     - met
   * - range1_charge (own row): each range-1 event within 100 fC
     - 1% at tt
     - 0.81%
     -
     -
     -
     - extracted core1
     - met
   * - reset_recovery (own row): five periods after a 100 us reset at 10 nA
     - 20%
     - 0.79%
     - 10.77%
     - 10.74%
     - 9.24%
     - extracted core1
     - met
   * - power_on_recovery (own row): five periods after VDDA up 50 us before VDDD
     - 20%
     - 0.81%
     - 10.77%
     - 10.75%
     - 9.24%
     - extracted core1
     - met
   * - overrange_recovery (own row): five periods at 5 uA after 20 uA
     - 20%
     - 7.21%
     - 16.55%
     - 18.43%
     - 17.62%
     - extracted core1
     - met
   * - controller_rules (own row): failures of the controller's own bench
     - 0
     - 0
     -
     -
     -
     - RTL, Icarus
     - met

The verdict of that run was SIGNOFF OPEN, not a sign-off: the two range-change rows failed and both are on the pending list (``signoff/pending``) with their reasons. Every other row was met, and each of the three planted faults (the bias start-up gate, the mirror's fifth output unit and the controller's up rule) was caught. ``signoff run signoff/core1.toml`` gave SIGNOFF PASS. The charge errors of about 10% at ss_hot, ss_cold and ff_hot follow the MIM capacitor corners, which move C1 and C2 together and so leave the gain ratio alone. The range-change rows miss because the range-1 replica source of cg follows the bias current rather than the input at the hot corners, and at ss_cold the up-switch of the frange testbench, 17.5 us after VDDA reaches 90%, comes before the cg loop (22.2 us) and the mirror (41.9 us) are awake (Range-change losses, and Reset and power-on hold).

The regulated common gate crosses over at 6.90, 5.34, 6.78 and 7.12 kHz at 64 nA (tt, ss_hot, ss_cold, ff_hot, loop testbench of the same run), within the 10 kHz that its design allows there, and at 163 to 250 kHz at 10 uA with 77.8 to 82.5 degrees of margin. After a swap, S is back within 1 mV of its level before the swap in 188 to 287 ns at 100 nA in range 1 and 66 to 174 ns at 10 uA in range 2, within the 300 ns of the swap-disturbance budget (swapwave testbench at the four corners, outside CI, note Swap recovery and the T1 resistance).

Figures
-------

Nonlinearity
~~~~~~~~~~~~

.. image:: nonlinearity.png

The reading at each lin point against the one-point fit of its range (10 nA in range 1, 1 uA in range 2), at the four corners, with the specification's 2% drawn dashed. The points below 10 nA are read from the OUT ramp, the others from event periods. The worst point at every corner is 10 uA. The figures come from the lin runs of the clean-clone CI run of commit 899e29a (extracted core1), plotted by ``make plots LIN_RUN=<that run's build/signoff/orcif>``.

Event waveform at a swap
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: swap_waveform.png

S, OUT and EV around the third range-1 event at 100 nA and the third range-2 event at 10 uA after a release, at tt with the range forced. At the range-1 swap S dips by 40 mV, because closing the incoming capacitor pulls its OUT plate down by 1 V, and the sensor gives part of an event to S and takes it back over a few hundred nanoseconds, which bends the start of the OUT ramp. Charge is conserved, so the period is not affected as long as the tail ends well inside it (note Swap recovery and the T1 resistance). At the range-2 swap S is kicked 240 mV up and 106 mV down within a few nanoseconds. Measured against its mean level 60 ns to 10 ns before the EV edge by ``bench/swap_post.py``, S was back within 1 mV 225 ns after the edge in range 1 and 174 ns after it in range 2 at tt, against the 300 ns that the swap-disturbance budget allows (the other corners are given above). The figure comes from ``bench/swapwave.sp`` (``signoff sim bench/longruns.toml swapwave --corner tt,ss_hot,ss_cold,ff_hot --out build/swapwave4``, commit a794193, 2026-12-24, extracted core1, 20 ns maximum step), plotted by ``python3 doc/plots.py swap build/swapwave4``. The testbench runs outside CI.

Rate against current
~~~~~~~~~~~~~~~~~~~~

.. image:: rate.png

The event rate of each range over the currents where the range rules keep it, from the Python model (Behavioural model document), with the lin points at tt (extracted core1). The model's parameters are those that the model testbench extracted at tt in the clean-clone CI run of commit 899e29a (its ``spec/model/tt/params.json``), where model_agreement read 0.60%. The lin testbench reports each reading against the one-point fit of its range, so its points are drawn on the model's rate at the fit current (10 nA in range 1, 1 uA in range 2). Made by ``make plots`` on that run's folder.

Range hysteresis
~~~~~~~~~~~~~~~~

.. image:: hysteresis.png

The range chosen by the controller's rules in the closed-loop model (``model/autorange.py`` with ``model/rules.py``) while the input rises from 30 nA to 150 nA and falls back along a logarithmic ramp of 20 ms, slow against the 156 us range-2 period at the down threshold. With the parameters extracted at tt (as for the rate figure) the model switched up at 77.6 nA and down at 62.4 nA, a hysteresis of 19.7% of the up-switch current. Made by ``make plots`` from the model alone. The row hysteresis is judged by the hyst testbench with gains from transistor runs at each corner, not by this figure.

core1 layout
~~~~~~~~~~~~

.. image:: core1_layout.png

The drawn core (C1a, C1b, their switches and the discriminator), from ``layout/core1.tcl``, described in the core1 layout document.

Making the figures
------------------

``doc/plots.py`` writes every PNG above except the layout, and ``make plots`` runs it on the folders named by ``LIN_RUN`` (a signoff run folder holding ``spec/lin/<corner>/post.log`` for the four corners and the model testbench's ``spec/model/tt/params.json``) and ``SWAP_RUN`` (default ``build/swapwave``, made by ``make swapwave``). It needs matplotlib. The generator fails when a lin point, a corner, the parameter file or a column of the waveform is missing.
