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

So the stop is a failure of Newton at isolated states of the regenerative EV loop at -40 C that no tolerance or step size cures. Its cause inside the kit's PSP model or the solver is not known, since the installed ngspice carries no symbols to trace it.

Status
------

Open. No option was adopted, because none removed the stop in every case tried, and a per-node shunt that only moves the trajectory would change leakage-sensitive benches (floor, lin) for no proven gain. A run that stops gives no value and is listed in signoff/pending with this note as its reason. Next steps: a discriminator whose output stage does not feed EV back into the preamplifier's load while it regenerates (hysteresis taken from a separate, slower path), and a rerun of each ss_cold bench.
