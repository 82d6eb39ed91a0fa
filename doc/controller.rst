Controller
==========

The controller is the only logic in ORCIF. It is written in synthesisable SystemVerilog (module ``ctrl`` in ``rtl/ctrl.sv``) and runs from VDDD. It toggles the ping-pong pair on every event, chooses the range from event counts taken against the 4 MHz clock, recovers the integrator from an overrange, and reports every event to the host with the range in which it was integrated.

The logic has two clock domains. The event domain is clocked by the rising edge of EV itself. It holds the phase flip-flop, which drives PH, and a 6-bit Gray-coded event counter. The clock domain samples the Gray counter through two flip-flops, converts it to binary and takes the difference from the previous sample, so it learns how many events arrived in each clock period at any event rate up to 63 per clock. The clock domain never uses an edge of EV. Its only view of the EV level is a separate two-flop synchroniser that serves the overrange detector and the block on the down rule.

Ports
-----

The analog side of each port is reached through the level shifters (lsdn for EV, lsup for the outputs). The third column gives the pin of the co-simulation subcircuit described below.

=============== ========= =============== ===== ===================================================
Port            IP pin    ctrl_cosim pin  Dir   Function
=============== ========= =============== ===== ===================================================
``clk``         CLK       CLK             in    4 MHz clock
``rst_n``       RST_N     RST_N           in    asynchronous reset, active low
``force_range`` FORCE     FORCE           in    holds the range at ``frange`` (the name ``force`` is reserved in SystemVerilog)
``frange``      FRANGE    FRANGE          in    forced range, 0 for range 1
``ev``          (inner)   EV              in    event from the discriminator, rising edge, VDDD level after lsdn
``ph``          (inner)   PH              out   phase to drv, 0 selects capacitor a
``rsel``        (inner)   RSEL            out   range to disc and drv, 0 for range 1
``hold``        (inner)   HOLD            out   reset hold to drv (RST), high active
``restore``     (inner)   RESTORE         out   restore pulse to drv (PRE), high active, one clock
``evt``         EVT       EVT             out   one clock high per reported event
``evt_range``   RANGE     RANGE           out   range in which the event on ``evt`` was integrated, 0 for range 1
``ovr``         OVR       OVR             out   input above what range 2 converts
=============== ========= =============== ===== ===================================================

EVT, RANGE, OVR and RESTORE change on the rising clock edge and are sampled by the host on the next rising edge. PH follows EV without a clock, HOLD is the inverse of RST_N, and RSEL is FRANGE whenever FORCE is high, so these three act with the clock stopped.

Range rules
-----------

Clocks are counted at the rising edge. The clock domain takes in an event on the third rising edge after it, behind the two synchroniser flip-flops (one edge later if the event falls within the sampling aperture). Range 1 is ``rsel`` = 0.

========== ================================================================ ==========================================
Rule       Condition                                                        Action
========== ================================================================ ==========================================
up         range 1, the last four complete periods total at most 20 clocks  RSEL = 1 on the edge that takes in the fifth event
down       range 2, 625 clocks since the last event or the up-switch        RSEL = 0 on that edge
overrange  the synchronised EV level high on four consecutive edges         up at once in range 1, OVR = 1 and one RESTORE clock in range 2
fast       range 2, two periods in a row of at most 3 clocks each           OVR = 1 on the edge that takes in the second
========== ================================================================ ==========================================

Periods are measured between events, each event stamped with the clock period in which it was seen. Several events seen in one clock form periods of zero, so the sum of four periods is the time from the first to the fifth event to within one clock at any event rate. A period that begins at reset, at a range change or while the range is forced is never counted, and neither is an event whose range differs from the present one.

The down count restarts on every event taken in, at the up-switch, and while EV is high or RESTORE is high. It therefore restarts when EV falls after an overrange, and a normal down-switch follows 625 clocks later if no event arrives. This returns the converter to range 1 after an overrange followed by a small or zero input, where range-2 events could take 100 ms or never come.

Overrange
---------

EV that stays high means that OUT did not return to the start level, for example after a reset held with current flowing or with an input above range 2. The overrange detector acts on the sixth rising edge after EV rises. In range 1 it switches up at once, which moves OUT to the range-2 start level. In range 2 it sets OVR and raises RESTORE for one clock, and drv precharges the active capacitor and swaps it back in. While EV stays high RESTORE repeats every fourth clock. In a range forced to 1, where no up-switch is allowed, the detector raises RESTORE without setting OVR.

Above about 13 uA the converter still converts in range 2 (an event every 500 ns at 20 uA), and EV clears 20 to 30 ns after each crossing, so the detector above never acts. The fast rule therefore sets OVR from the event count. Range-2 periods are stamped in clocks as the up rule stamps range-1 periods, events seen in one clock giving periods of zero, and OVR is set on the edge that takes in the second of two periods in a row of at most 3 clocks. The time from a range change to the first range-2 event is not a period. With a steady input the rule fires once the mean period is below 3.5 clocks (875 ns, or 11.4 uA with events of exactly 10 pC), and at the third range-2 event once every period is below 3 clocks (13.3 uA). A single period of 3 clocks is not enough, because a 4-clock period read against the clock comes out as 3 now and then when the converter runs about 1% fast at 10 uA. The fast rule raises no RESTORE, since the loop is still working.

OVR clears once two range-2 periods in a row have each lasted more than 3 clocks and the EV level is low again, one edge after the event that ends the second is taken in. Periods run from event to event whatever the EV level, so the period that ends with a stuck event and the one that begins with it both count, and after a stuck event that ended a normal period the next event clears OVR. OVR also clears at every range change, the down-switch and a change of FRANGE included, so it is never set in range 1. An event that sticks again keeps OVR set throughout, because the detector sets OVR again before the EV level falls.

In the ovr bench (20 uA in a forced range 2, then 5 uA from 26 us) OVR rose at 22.50 us, 1.7 us after the first event after the release, and fell at 31.50 us, after two periods of about 2 us at 5 uA. That is a ``signoff sim signoff/orcif.toml ovr --corner tt`` run of 2026-12-23 on commit 8064e58, with the extracted core1 and the schematic of every other block. The same run gave overrange_recovery 7.19%.

The fast rule needs no block on the down rule of its own, because each event restarts the down count. When the input stops, the down-switch follows 625 clocks after the last event and clears OVR.

Event reporting
---------------

Each event taken in is written into a queue together with its integration range, and the queue sends one event per clock on EVT with its range on RANGE. EVT rises on the third clock edge after the event when the queue is empty. Events that arrive faster than one per clock leave EVT high on consecutive clocks, so the host counts clocks with EVT high, not EVT edges. RANGE holds the range of the last reported event while EVT is low.

The integration range of each event is taken on its rising EV edge. The event domain writes it into a four-entry tag register, at the low two bits of the event count, as an asynchronous FIFO writes data beside its write pointer. The clock domain reads the tag of each new event only after the Gray count has passed its two flip-flops, so a capture that went metastable has had at least one clock to settle, and every event in the queue carries its own tag.

With FORCE high the tag is FRANGE, as RSEL is. Otherwise it is a copy of the range register taken on the falling clock edge, so a change made by a rule on a rising edge reaches the tags half a clock later. A crossing made just before the analog side switches reaches EV a few nanoseconds after RSEL has changed (through the output delay, lsup, drv, disc and lsdn), and it keeps the old range. No event of the new range can come within half a clock of a rule's switch, because the first range-2 period after an up-switch is at least 500 ns even at 20 uA and a range-1 period at the down threshold is 1.56 us. Range-1 events that leave the queue after an up-switch therefore still carry RANGE = 0.

An event whose EV edge coincides with the falling edge after a rule's switch, or with a change of FORCE or FRANGE, may carry either range. A crossing made just before a change of FRANGE whose EV edge comes after it carries the new range. More than four events in the synchronisers at once overwrite tags before they are read, which matters only if FRANGE changes among them.

The path from the tag register to the queue crosses from the event domain, like the Gray count, and is a false path for timing. The copy of the range register on the falling edge is a half-cycle path.

The queue holds 64 events behind the one on EVT. A batch that finds it full loses the events that do not fit, and nothing flags the loss. Only events faster than 4 MHz fill the queue. That happens in range 1 before an up-switch, where a 20 MHz train leaves fewer than 20 events waiting, and in a range forced to 1 with an input far above the up threshold, where 40 MHz events fill the queue after about 7 clocks.

Force and reset
---------------

With FORCE high, RSEL equals FRANGE through gates alone, and neither range rule acts. The clock domain follows FRANGE through a two-flop synchroniser, so when FORCE falls the range register already holds the forced range. FORCE must therefore fall while the clock runs and at least three clocks after FRANGE last changed. Released earlier, RSEL falls back to the range held before.

RST_N low sets HOLD at once and clears PH, the event counter and, through the asynchronous reset of every clock-domain flip-flop, the range (range 1), EVT, RANGE, OVR and RESTORE. Every output is known as soon as RST_N is low, with or without the clock. The clock domain leaves reset on the second clock edge after RST_N rises, and events in between are counted. The VDDA-side power-on hold named in ORCIF architecture (section Controller) is not part of the controller, and HOLD follows RST_N alone.

Co-simulation model
-------------------

Transistor benches run the same RTL under Icarus Verilog inside ngspice, through the ``d_cosim`` code model, as subcircuit ``ctrl_cosim`` in ``spice/ctrl_cosim.spice``::

    .subckt ctrl_cosim VDDD VSS CLK RST_N FORCE FRANGE EV PH RSEL HOLD RESTORE EVT RANGE OVR XFLAG

VDDD and VSS are the supply pins, the next twelve pins are those of the table above, and XFLAG is an extra output for simulation only. ``make rtl`` builds the Icarus image ``build/rtl/ctrl.vvp`` from the RTL and the simulation-only wrapper ``spice/ctrl_cosim.sv``. The deck names it as ``$ROOT/build/rtl/ctrl.vvp``, which signoff resolves for each run folder. A deck run by plain ngspice needs the path written out in full.

Every input passes an ``adc_bridge`` with its threshold at half of the corner's ``vddd`` parameter and a delay of 1 ps, and carries an estimated pin and wire load of 5 fF to VSS. Every output passes a ``dac_bridge`` from 0 V to ``vddd`` with 1 ns rise and fall times. The ``d_cosim`` output delay of 1.36 ns is the slowest output path of the routed controller at the slow corner (CLK to RSEL, controller flow document). The bridge levels follow the ``vddd`` parameter and not the voltage on the VDDD pin, so a bench must supply VDDD from ``{vddd}``.

XFLAG is high while any controller output is unknown. Icarus starts every register as unknown and ``d_cosim`` passes an output that has been unknown since time zero to ngspice as 0 V without a warning. An asynchronous reset that is already low at time zero produces no edge inside Icarus, so the state stays unknown. Benches must therefore start RST_N high, pulse it low, and check that XFLAG is low after the pulse and at the end of the run.

One ``ctrl_cosim`` instance and one transient analysis can be run in each ngspice process. A second instance in the same deck crashes ngspice, and a second ``tran`` after ``reset`` hangs.

Verification
------------

The self-checking Icarus testbench ``tests/rtl/ctrl_tb.sv`` drives the controller with event trains and a behavioural converter whose period grows by a factor of 100 in range 2. It checks reset (every output known at once, and never unknown afterwards), the up rule at 20 and 21 clocks with long and short periods in both orders and at arbitrary phase, the range-1 event trains of 4, 7.5, 8, 8.5, 16 and 20 MHz (each must switch up within 2 us), the integration range of every reported event, the down rule at 625 clocks, events from 2.4 clocks before to 1.6 clocks after the edge on which the down, up or overrange rule switches, a 9 MHz range-1 train whose last event comes 2 ns after the up edge, and events around changes of FORCE and FRANGE (each reported range checked), overrange in both ranges, overrange followed by 40 nA, 100 pA and zero input, FORCE with the clock running and stopped, and the queue overflow. For the fast rule it checks OVR after two range-2 periods of 2 or 3 clocks and never after one, no OVR at periods of 4 and 5 clocks, at 3.7 clocks and at 3.95 clocks (10 uA read 1.25% fast), OVR at 3.45 clocks and with two events in one clock, the same in a forced range 2, OVR kept after one 4-clock period and cleared after two, OVR held through a stuck event followed by fast events, cleared by the down-switch after the events stop and by a change of FRANGE, and never set in a forced range 1 with 2-clock periods. A second testbench checks the XFLAG of the wrapper. ``tests/test_ctrl.py`` builds and runs both under pytest, and the ``rules`` bench runs the first as the row controller_rules.

Model of the rules
------------------

``model/rules.py`` restates the controller at the clock level in Python, register by register: the reset synchroniser, the two-flop synchronisers of the event count, EV, FORCE and FRANGE, the up, down, overrange and fast rules, the four-entry tag register, the half-clock copy of the range register and the event queue. It has no metastability, as the RTL under Icarus has none.

============================= ==================================================================================
Name                          Meaning
============================= ==================================================================================
``Controller(force, frange)`` the controller just after RST_N rises, with FORCE and FRANGE as given
``clock(ev_level, events)``   one rising clock edge, with EV at the edge and the count of EV rising edges so far
``tags`` (keyword)            the range each new event recorded on its EV edge, from ``tag(early)``
``tag(early)``                the range an EV edge records now, ``early`` before the falling clock edge
``range``                     RSEL after the edge, 0 for range 1
``evt``, ``evt_range``        EVT and RANGE after the edge
``ovr``, ``restore``          OVR and RESTORE after the edge
``force``, ``frange``         FORCE and FRANGE, which the caller may change between edges
============================= ==================================================================================

``model/autorange.py`` closes the loop with the converter model. The input current, a function of time, is integrated on the active range's capacitor (I + Ileak against Q1 in range 1, I/k(I) against Q2 in range 2). EV rises tbreak after the crossing and stays high for 25 ns, the twin capacitor then integrating from its start level, so a steady input gives events at the period of the converter model. The charge integrated when the range changes is lost, and a RESTORE precharges the active capacitor for one clock. A crossing made while EV is still high leaves EV high until a restore or a range change, which is how the model reaches a stuck loop. Clock edges come every 250 ns from a start phase, RST_N rises just before time zero, and times are kept to 1 ps with EV edges moved off clock edges by 1 ps. ``run()`` returns the events with their range tags, the range changes and the charge lost at each, the EV pulses, FORCE changes and the outputs after every clock edge.

Logic bench
-----------

The logic bench (``logic`` in ``signoff/orcif.toml``, ``bench/logic.py``) compares the RTL with the model of the rules. For each train it runs the closed loop at nominal parameters, writes the EV pulses and the FORCE and FRANGE changes into the run folder (``trains/NAME.txt``), replays them into ``rtl/ctrl.sv`` under Icarus with ``tests/rtl/replay_tb.sv`` at the same clock phase, and reads the controller's outputs at every clock edge from the log. The replay is open loop, so a controller that switches at a different clock no longer sees the events that its switch would have caused, and the difference shows in the comparison.

======================== ===============================================================================
Trains                   Input
======================== ===============================================================================
steady                   100 pA, 3 nA and 60 nA in range 1, 200 nA, 1 uA and 8 uA through an up-switch
near the up rule         80.5 nA and 78 nA, four periods of about 20 clocks
range-1 event rates      4, 7.5, 8, 8.5, 16 and 20 MHz from the release, each switching up
range changes            30 nA, 1 uA, 20 nA; 2 uA, 40 nA, 3 uA; 5 uA decaying to 10 nA with 60 us
stuck loop               1 mA (EV sticks in both ranges), then zero or 1 uA
fast range-2 events      20 uA then 5 uA, 13 uA then zero, and 10 uA
FORCE and FRANGE         forced range 2 at 20 uA, forced range 1 at 300 nA with FRANGE to range 2 and a release, forced range 1 with a 1 mA step, forced range 2 at 20 nA then released, forced range 1 at 40 MHz with 10 ns EV pulses (queue overflow)
======================== ===============================================================================

Each train compares five items between the model and the log: the clocks with EVT high, the RANGE tag at each of them, the clock and level of each change of RSEL, the clock and level of each change of OVR, and the clocks with RESTORE high. Every item that differs counts as one failure (figure ``failures``, row logic_bench), and ``logic_report.txt`` in the run folder names it. An unknown output never equals the model, so it counts as a difference too. The bench exits non-zero when iverilog or vvp is missing, a testbench does not compile, vvp ends with an error, a train's pulses overlap, or a log has a line it cannot parse, a clock out of order or fewer clocks than announced.

With the model at nominal parameters, the bench gave failures = 0 over 27 trains (19,968 clocks) and x_outputs = 0 over 49 reset cases (``signoff sim signoff/orcif.toml logic``, 2026-12-23, commit 4ec6056). The figures come from the model and the RTL alone. With the planted fault ``tests/faults/ctrl_up_rule_off_by_one.patch`` applied to a copy of the project, the same bench gave failures = 2, the missing up-switch of the two trains near the up rule.

Reset test
----------

``tests/rtl/reset_tb.sv`` resets the controller from twelve states: idle in range 1, range-1 periods half collected, the fifth event of an up-switch in the synchronisers, the queue holding events of a 40 MHz train in a forced range 1, range 2 idle, range 2 three clocks before the down edge, a stuck EV in range 2 with OVR set and RESTORE pulsing, OVR set by fast range-2 events, a forced range 2, a forced range 1 with a restore, EV high across the release, and the clock stopped during the reset. Each state is reset with RST_N falling 1, 60, 126 and 249 ns after a clock edge and held for 1.3 clocks, and a short train follows the release. The first reset from the unknown state of every register at time zero is a case of its own. Every output is checked for X or Z 1 ps after each rising clock edge and each change of RST_N, from the fall of RST_N to 40 clocks after the train, which gives the figure ``x_outputs`` (row logic_reset). The outputs 1 ps after RST_N falls and just before it rises must equal the model's reset state (HOLD 1, PH 0, RSEL equal to FRANGE when FORCE is high and 0 otherwise, EVT, RANGE, OVR and RESTORE 0), and each case that differs adds one to ``failures``.
