Time step collapse at ss_cold
=============================

Failure
-------

At ss_cold (ss, 3.0 V, -40 C) whole-converter runs stop with "Timestep too small ... cause unrecorded". The ovr bench stopped at 23.47 us with 20 uA flowing in range 2, with both the first-cut drv and the drv of gate leaves; the conv bench stopped at 160.5 us in range 2 with the first-cut drv (old 180 us deck). The other corners never stopped. These are dev runs of the schematic under `signoff sim` and plain ngspice on the same run.sp.

What the runs show
------------------

- The collapse always comes while EV switches or while the discriminator regenerates just before a trip: in the ovr run OUT was at 1.92 V and rising to the 2.0 V threshold, with the preamplifier output D1 falling 0.4 V in 15 ns; in a power-up case EV was rising at 2.9 us with VDDA at 1.6 V. The step grows back to 13 to 15 ns after the last breakpoint, and the next point fails at every smaller step down to the minimum.
- It is not the co-simulation: with the controller replaced by fixed sources (no XSPICE device in the deck), the power-up case still stops at 2.895 us.
- It is not a Newton iteration limit or a tolerance: itl4=100 and 200, gmin=1e-10 and 1e-15, abstol=1e-10, vntol=1e-4 and 1e-7, pivtol and pivrel, cshunt, maxord=2 and the XSPICE trtol restored to 7 (`set xtrtol=7`) each stop at the same or another trip.
- Most small changes of the path move the stop to another event or remove it: -39 C instead of -40 C, the KLU solver, rshunt, a 2 ns bridge edge, a stopped clock. KLU and rshunt=1e12 passed the power-up case and then stopped the ovr run at 25.2 and 26.9 us; rshunt=1e15 stopped the ovr run at the same 23.47 us; rshunt=1e18 and a stopped clock ran the ovr deck to its end. Taking out the discriminator's hysteresis transistor, or the drv load on EV, also passed the power-up case.
- Two stack nodes of drv (the series nodes of the keep and req2 gates) sit at -0.3 V after EV falls, held only by their junctions, which conduct almost nothing at -40 C. Tying every such node to a rail through 1 TOhm did not remove the stop.

- Backward Euler (maxord=1) ran past the power-up stop and past 28 us of the ovr case where trtol 7 had stopped at 21.2 us, but at three to six times the cost of a run, which the CI budget cannot carry at every corner.
- In CI (two clean-clone runs with the same result) conv stops at 92.2 us, lin at 424.1 us and ovr at 24.0 us at ss_cold; every run at the other corners ends.

Where the stop comes from
-------------------------

Three ovr runs at ss_cold stopped at the same state of a different trip: the original (24.05 us), one with MH2 removed (22.90 us) and one with 100 fF added on the discriminator's bias line NB (25.77 us). In all three EV was low and MH2 off, OUT stood at 1.915 V rising to VREFH, D1 was falling through 2.33 V and the gain stage was switching over (its tail CS2 at 1.30 V). The hysteresis path and the EV feedback are therefore not the cause, and removing MH2 only moves the stop (plain ngspice on the signoff sim run.sp, schematic).

The stop is a Newton failure at a step that contains the whole switching of the output chain, followed by a retry that can never succeed:

- ngspice cuts the step by eight after a failed Newton solve and retries from the last iterate of the failed solve. Its own MOS models then predict their terminal voltages from the accepted states, but OSDI models, as the kit's PSP devices are, take them from that iterate, so every retry starts from a diverged solution and fails down to the minimum step. This is read from the public ngspice source of the transient loop and the OSDI loader, not traced in the installed build. With the controller's outputs replayed from a PWL (no XSPICE device), the same kind of stop is reported as "trouble with node vrefh", one of the first nodes of the deck, which suggests a solution that is wrong everywhere.
- The first failure comes because the step control does not resolve the trip. With chgtol at its default of 10 fC, nodes that hold a few femtocoulombs (X, Y, XB, EV and the drv gates) may switch inside one step of 3 to 20 ns. The original ovr run at ss_cold with chgtol = 1e-16 ran to its end in 296 CPU seconds, where ovr runs that end with the default take 136 to 163 s (CI).
- At -40 C the PSP exponentials are steeper and the diode loads of the off side of each diode-loaded stage (D1, D2, E1, E2 and the mirror diode G2) carry almost no current, so those nodes have almost no conductance, and a Newton iteration can move them by volts.

Keep-alive sinks
----------------

Each of the five diode loads now carries a keep-alive current of about 0.12 uA from an NMOS on NB (0.5 um / 4 um), so no node of the discriminator is left without conductance. This is in the schematic. The disc bench figures from signoff sim dev runs on the schematic are:

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_ns
     - hyst_mv
     - idd_ua
     - offset_r1_mv, offset_r2_mv
   * - tt
     - 5.47
     - 67.3
     - 12.05
     - 1.0, -0.5
   * - ss_hot
     - 6.11 (5.01 before)
     - 78.0
     - 12.51 (11.80 before)
     - 1.0, -1.0
   * - ss_cold
     - 6.20 (5.61 before)
     - 60.2
     - 8.38 (7.94 before)
     - 0.5, -0.5
   * - ff_hot
     - 4.13 (3.18 before)
     - 78.3
     - 17.07 (16.10 before)
     - 2.0, -2.0

Before the change the disc bench could not run at tt at all: its operating point failed (gmin and source stepping, then the transient operating point), and it now converges. EV is still set at the crossing and cleared 60 to 78 mV past the threshold, through the unchanged MH2 path.

With the keep-alive sinks the ss_cold runs gave (signoff sim dev runs, schematic, with the power-on hold in place):

.. list-table::
   :header-rows: 1

   * - Bench
     - Result at ss_cold
     - CPU s
   * - conv
     - ended, q1_err_pct 7.69, q2_err_pct 10.24
     - 66
   * - rsthold
     - ended, q_err_pct 7.62
     - 73
   * - pwrup
     - ended, q_err_pct 7.62
     - 70
   * - frange
     - ended, iin_mv 345.9 and first_err_pct 69.4 as before (the common gate, not this failure)
     - 68
   * - ovr
     - stopped at 33.13 us, on the first trip at 5 uA, with X falling (24.0 us in CI before)
     - 119 to the stop
   * - lin
     - stopped at 579.5 us, in the 300 nA point of range 2 (424.1 us in CI before)
     - 130 to the stop

An ovr run with the keep-alive sinks and without the power-on hold ran to its end (147 s), which shows again that a change of path moves the stop rather than removing it. A first version of the power-on hold, whose sense node was held only by a capacitor to VDDA and a bias mirror that had not started yet, stopped conv at 1.61 us during power-up (VDDA at 0.74 V) with the start-up stack of the bias cell far below ground; the version kept pulls that node up through a PMOS that conducts from the first few hundred millivolts.

Other attempts
--------------

A deck of the discriminator alone at ss_cold, with drv and the level shifter as its loads and 120 sawtooth trips at 0.05 to 2 V/us with a 20 ns maximum step, stops within the first few trips, at tt as well. It was used to try output stages quickly (plain ngspice, schematic, ss_cold unless stated). The switching of drv on EV makes a stop far more likely, but the discriminator also stops without it, when Y, held down only by the 1 uA of MS, rises faster than the step control follows.

.. list-table::
   :header-rows: 1

   * - Variant
     - Stop
   * - keep-alive sinks only
     - 1.49 us
   * - without the keep-alive sinks
     - 1.24 us
   * - 10 fF on X and on Y
     - 4.50 us
   * - 20 fF on Y
     - 1.03 us
   * - 5 fF on X, 20 fF on Y, 10 fF on XB and on EV
     - 1.02 us
   * - MQ 1 um / 1 um instead of 2 um / 0.4 um
     - 4.75 us
   * - MS gated by X (a CMOS stage) instead of a 1 uA sink
     - 2.56 us
   * - both of the last two
     - 1.04 us
   * - 40 fF on Y
     - 1.17 us (1.02 us at tt), delay_ns 9.34 at ss_hot
   * - 100 fF on Y
     - ended, all 120 trips (72 CPU s), but 36.1 us at tt, and delay_ns 11.3 at ss_hot
   * - EV driver 0.5 um wide on both sides, so EV's edge spreads over more steps
     - 1.94 us (1.50 us at tt), delay_ns 6.24 at ss_hot
   * - drv replaced by 30 fF on EV
     - 62.7 us
   * - drv and the level shifter replaced by 40 fF on EV
     - 27.3 us, on a trip at 0.08 V/us with Y rising fourfold each 3 ns step
   * - chgtol = 1e-15
     - 8.35 us
   * - chgtol = 3e-16
     - 10.3 us
   * - chgtol = 1e-16
     - ended, all 120 trips (416 CPU s)

The cost of chgtol = 1e-16 on whole-converter runs (plain ngspice on signoff sim run.sp files, schematic, keep-alive sinks and power-on hold in place):

.. list-table::
   :header-rows: 1

   * - Run
     - Default chgtol
     - chgtol = 1e-16
   * - conv at tt
     - 70 s, q1_err_pct -3.379, q2_err_pct 0.307
     - 156 s, q1_err_pct -3.388, q2_err_pct 0.309
   * - lin at ss_cold
     - stopped at 579.5 us after 130 s
     - ended after 505 s

The lin run that ended at ss_cold gave no figure: its 100 nA point of range 2 held only two events in its 400 us window, the first 186.5 us after the release, so lin's post script stopped with "2 events found, 3 needed". That window, or the slow first range-2 period behind it, needs its own look once lin ends at ss_cold.

Status
------

Mended by the charge tolerance. Once core1 was simulated from its extraction, the same kind of stop came at every corner (note Time step stop with the extracted core), so every converter deck, the startup deck and the ovr deck now set ``chgtol=1e-15``. With it every converter run ended at all four corners in one whole ``signoff run`` of the converter, lin at ss_cold included, and every lin point found its events. The keep-alive sinks stay. The CPU time that the tolerance costs is carried in the note CI budget.
