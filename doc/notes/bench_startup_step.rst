Time step at the end of the supply ramp
=======================================

Failure
-------

The whole-converter benches start without an operating point: the supplies ramp from zero in 1 us and the run uses initial conditions, because S has no DC path and the operating point of the full circuit did not converge. With a maximum time step of 20 ns, ngspice stopped with "timestep too small" just after the ramp ended, at 1.005 us, while the bias and the level shifters settle.

Fix
---

Part of the cause was the bench itself: the references stood at 1.0 and 2.0 V from t = 0 while VDDA was still low, which forward-biased the wells of the switches and the discriminator's input gates through the 1 kOhm reference resistors. Mismatch samples still stopped at 1.0 to 2.1 us. The fixture now ramps the supplies and both references together over 5 us. A pulse source that put a breakpoint every 5 ns at the end of the ramp was tried and later removed, since the runs pass the ramp without it. Six mismatch samples at tt and one run at each other corner then passed the start-up (dev runs, schematic). The first reset is held from 3 to 20 us, so the bias has started before the converter is released.
