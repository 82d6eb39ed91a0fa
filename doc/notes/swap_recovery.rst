Swap recovery and the T1 resistance
===================================

Failure
-------

At a range-1 swap OUT stands at VREFL and the incoming capacitor's OUT plate at VREFH. Closing the swap pulls that plate down by about 1 V, and through C1 it pulls S down by 150 to 270 mV for about 5 ns, because S carries only about 350 fF of its own (mostly the OTA input pair). During the dip the sensor gives charge to S through T1, 47 to 59 fC with T1 at 4 to 14 kOhm, about half an event. The sensor takes it back with the time constant of T1 and its 10 pF. Meanwhile the input current charges the sensor instead of C1, OUT stops ramping, and S, which follows the OTA output current, sits up to 2 mV away from its level before the swap. With two 1 um switches in T1, S took 290 to 300 ns to come back within 1 mV of that level at 100 nA (plain ngspice dev run, tt, schematic), against the 100 ns that the swap-disturbance budget allows.

Charge is conserved, so this tail does not change the charge per event as long as it ends well inside a period.

Trade-off
---------

More resistance in T1 keeps the sensor out of the dip, but above about 20 kOhm at tt the range-1 loop crosses over at 50 to 60 MHz with the sensor cut off from S and loses its phase margin. At lower resistance the sensor damps S at the crossover. The phase margins below come from a dev copy of the loop deck with the sw switches of both pairs, T3 with the 2 pF mirror-output estimate, and the sensor behind T1. In that copy the IIN-side devices of T1 are a resistor of their on-resistance at the corner (6.9, 11.8, 6.8 and 7.2 kOhm for each 0.3 um device at tt, ss_hot, ss_cold and ff_hot), because the operating point did not converge with the chain of devices. The recovery times come from plain ngspice dev runs of the whole converter at tt, 100 nA, 20 ns maximum step.

.. list-table::
   :header-rows: 1

   * - T1
     - Resistance at tt
     - S back within 1 mV at 100 nA
     - Range-1 phase margin, tt / ss_hot / ss_cold / ff_hot
   * - two 1 um
     - 4.1 kOhm
     - 289 to 300 ns
     - not run
   * - two 0.3 um
     - 13.8 kOhm
     - 208 to 226 ns
     - 90.0 / 68.0 / no value / 82.4 deg
   * - three 0.3 um
     - 20.7 kOhm
     - 138 to 155 ns
     - 66.9 / 51.9 / 71.5 / 62.4 deg
   * - four 0.3 um
     - 27.6 kOhm
     - 68 to 72 ns
     - 55.7 / 44.1 / no value / 52.7 deg
   * - six 0.3 um
     - 41.4 kOhm
     - 36 to 37 ns
     - 45.0 / 36.5 / no value / 43.1 deg

At ss_cold the dev copy found no operating point on target in three of the four cases, so those have no value. A long T1 also disturbs the floor bench: with six devices the sensor's tail (430 ns at ff_hot) reaches into the 10 nA reference ramp, and the 100 pA reading at ff_hot moved from 16.5% to 21.8% with the same leakage.

Fix
---

T1 is two 0.3 um switches (13.8 kOhm at tt, 23.6 kOhm at ss_hot), which keeps the phase margin above 60 degrees at every corner measured. Its sensor tail (140 ns at tt) ends well inside the 1 us period at 100 nA. The 100 ns recovery is not met: S needs 208 to 226 ns at 100 nA.

Open
----

Meeting both needs a change outside the switches, for example a series RC damper from S to VREFL that holds the phase margin with a long T1, or an OTA that recovers S faster from the dip. In range 2 at 10 uA, S comes back within 1 mV in 102 to 111 ns, against 63 to 77 ns with the former wide C2 switches (plain ngspice dev runs, tt, schematic). The slow part is a drift of about 1 mV over 700 ns after the swap while the current through T3 stays constant, so it is the OTA's own settling, now that OUT also carries the junctions of the twenty OUT-side tg copies of the C2 pair.

The same extra load on OUT raises the OTA's range-2 lag. S sits 7.38 mV below VREFL at 10 uA, against 5.96 mV with the former switches (the same dev runs), and the lin bench at tt reads a nonlinearity of 2.09% at the 10 uA point (2.02% before) and a 10 uA shortfall of 2.38% (signoff sim dev run, schematic).

Range-2 phase margin
--------------------

The same dev copy of the loop deck, with the C2 switches as ten copies of the C1 switches (ten 0.3 um sw on the S side, ten tg on the OUT side), gives a range-2 phase margin of 110.0, 93.8, 109.6 and 105.8 degrees at tt, ss_hot, ss_cold and ff_hot, with crossovers of 19.8, 28.3, 15.4 and 26.4 MHz (schematic).

Budget of 300 ns
----------------

The swap-disturbance budget is now S back within 1 mV of its level before the swap within 300 ns (30% of the shortest period), since charge on S is conserved and the settling matters only where it reaches the next crossing. The swapwave deck (``make swapwave``, with ``bench/swap_post.py`` as its post script) measures it from the EV edge of each swap, against S averaged over 60 to 10 ns before the edge, and reports the worst swap in each range: range 1 at 100 nA from 22 to 25 us and range 2 at 10 uA from 31 to 34 us, 20 ns maximum step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range 1, 100 nA
     - Range 2, 10 uA
   * - tt
     - 225 ns
     - 174 ns
   * - ss_hot
     - 190 ns
     - 66 ns
   * - ss_cold
     - 287 ns
     - 82 ns
   * - ff_hot
     - 188 ns
     - 105 ns

The figures come from ``signoff sim bench/longruns.toml swapwave --corner tt,ss_hot,ss_cold,ff_hot`` on commit a794193 (schematic leaves, extracted core1), with the post script run on the same waveforms. Every corner meets the 300 ns budget. The range-1 case at ss_cold leaves the least room (13 ns).
