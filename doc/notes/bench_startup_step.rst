Time step at the end of the supply ramp
=======================================

Failure
-------

The whole-converter benches start without an operating point: the supplies ramp from zero in 1 us and the run uses initial conditions, because S has no DC path and the operating point of the full circuit did not converge. With a maximum time step of 20 ns, ngspice stopped with "timestep too small" just after the ramp ended, at 1.005 us, while the bias and the level shifters settle.

Fix
---

The bench fixture carries an unconnected pulse source that puts a breakpoint every 5 ns from 0.9 to 1.5 us, which keeps the step short over that interval only. The first reset is held from 3 to 20 us, so the bias has started before the converter is released.
