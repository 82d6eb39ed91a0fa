Time step stop with the extracted core
======================================

Failure
-------

With core1 simulated from its extraction, ``signoff sim signoff/orcif.toml conv --corner tt -j 1`` stops with "Timestep too small" in range 1, a few hundred nanoseconds before an event, so function_tt, function_corners and range1_charge get no value at tt. The first layout stopped at 51.07 us and, after the main branch moved on, at 30.49 us. The present layout stops at 30.33 us after 28 CPU seconds. The same command with ``--schematic`` runs to its end (101 CPU seconds).

The stop is of the kind described in the note Time step collapse at ss_cold: a Newton failure on a step that holds a whole switching edge of the discriminator's output stage, followed by retries that cannot succeed.

Cause
-----

The trigger is the third stage's output transistor MQ (2 um / 0.4 um PMOS, gate X, drain Y) as the kit's model gives it for a laid-out device. Every device of an extracted netlist carries ``pre_layout=0``, which takes out the model's estimate of the gate overlap and fringe that a full extraction would add. For MQ that lowers the gate-to-drain capacitance from 0.34 fF to 0.11 fF and the gate-to-source capacitance by the same amount (tt, X at 2.6 V, Y at 1.5 V, kit model, operating point). The likely mechanism is that with less Miller capacitance from Y back to X, Y rises faster than the step control follows while it is held down only by the 1 uA of MS.

The wiring of the layout is not the trigger. Every run below is plain ngspice on a copy of the conv run deck of a ``signoff sim`` dev run, cut after the range-1 segment (55 us, three events), with the default ``chgtol``. Each case ran at 10 nA and, where marked, also at 9.9 nA and 10.1 nA, since a small change of the path can move or remove a stop of this kind.

.. list-table::
   :header-rows: 1

   * - Core
     - Result
   * - schematic
     - ends at all three currents
   * - schematic, MQ with ``pre_layout=0``
     - stops at all three currents (30.15 to 30.35 us)
   * - schematic, every discriminator device with ``pre_layout=0``
     - stops at 30.23 us
   * - schematic, MQ and MS with ``pre_layout=0``
     - stops at 30.25 us
   * - schematic, with ``pre_layout=0`` on MS alone, on the output inverters MI1 to MI4, on the rest of the third stage (MT3, MKG2, M5, M6, MP9, MP10), or on every device before the third stage
     - ends, in each of the four cases
   * - extracted (present layout)
     - stops at all three currents (30.23 to 40.51 us)
   * - extracted, MQ with ``pre_layout=1``
     - ends at all three currents
   * - extracted, 0.24 fF added from X to Y and from X to VDDA
     - stops at all three currents (30.32 to 50.58 us)
   * - extracted, 0.5 fF added from X to Y
     - stops at 10 nA and 9.9 nA (30.34 and 40.52 us), ends at 10.1 nA
   * - extracted (earlier layout), every wiring capacitor of the discriminator's internal nodes removed
     - stops at 30.37 us
   * - extracted (earlier layout), the couplings of EV to the discriminator's internal nodes removed
     - stops at 40.46 us

Removing the discriminator's wiring does not help, and giving MQ its pre-layout capacitance back removes the stop. Fixed capacitance between X and Y, even twice the amount that the model takes out, only moves the stop or removes it at one current of three, which suggests that the bias-dependent overlap charge of the device, not a plain Miller capacitor, is what keeps the step control on the edge.

Layout
------

A layout fix would have to put the missing Miller capacitance back between X and Y, and the discriminator has no delay to spare for it. The core1 delay bench at ss_hot on the extracted core (plain ngspice on the ``signoff run`` deck) gave:

.. list-table::
   :header-rows: 1

   * - Change
     - delay_ns at ss_hot
   * - none
     - 9.83
   * - 0.3 fF more from X to Y
     - 10.42
   * - MQ with ``pre_layout=1``
     - 10.64
   * - EV's 10.3 fF to VDDA removed
     - 9.77

Both ways of restoring the Miller capacitance fail core1_disc_delay (10 ns), and the largest wiring load that could be taken off the output (EV to VDDA) buys back only 0.06 ns. The layout is therefore left as it is for this fault.

Fix
---

Every converter deck now sets ``chgtol=1e-15`` (1 fC), so the step control resolves each trip of the output stage. A plain ngspice copy of the conv run deck at tt on the extracted core with the earlier layout showed the three settings below. Tightening Newton alone does not help: the default reltol of 1e-3 stopped earlier, and the XSPICE trtol of 7 stopped with either charge tolerance.

.. list-table::
   :header-rows: 1

   * - Options
     - Result
     - CPU s
   * - default chgtol, reltol=1e-3
     - stops at 1.18 us
     - 4
   * - chgtol=1e-15
     - ends, q1_err_pct 3.26, q2_err_pct -0.28
     - 152
   * - chgtol=1e-15, KLU
     - ends, q1_err_pct 3.26, q2_err_pct -0.28
     - 139 (159 for Sparse in the same pair of runs)
   * - chgtol=1e-15 or 1e-16, KLU, trtol 7
     - stops at 30.45 us
     - 23, 30

With the 1 fC tolerance and the present layout, every converter bench ran to its end at all four corners in a whole ``signoff run`` of the converter (figures in the README). The cost is about twice the CPU time of a run with the default tolerance, which the CI budget note carries. A discriminator whose third stage tolerates the post-layout MQ would let the decks go back to the default tolerance, but it needs delay that core1_disc_delay does not leave.
