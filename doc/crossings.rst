Crossings
=========

The signoff corners pair each process with one temperature and supply. The crossing runs take each block's shortest bench to the pairings that the corners leave out, and set the passives against the transistors. They run outside CI with ``make crossings`` (``bench/longruns.toml``), on the converter with the regulated common gate, the NMOS-only switches and core1 simulated from its extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Resistors and capacitors
   * - ``ss_cold_high``
     - ss, 3.6 V, -40 C
     - worst case
   * - ``ff_hot_low``
     - ff, 3.0 V, 105 C
     - best case
   * - ``tt_cold``
     - tt, 3.3 V, -40 C
     - typical
   * - ``tt_hot``
     - tt, 3.3 V, 105 C
     - typical
   * - ``ss_cold_rc_fast``
     - ss, 3.0 V, -40 C
     - best case (against slow transistors)
   * - ``ff_hot_rc_slow``
     - ff, 3.6 V, 105 C
     - worst case (against fast transistors)

Results
-------

The disc, startup and conv figures come from one ``signoff sim`` run of those benches at the six corners (``build/crossings``), extracted core1, made before the range-2 threshold network (note Range-2 top point after a reset) was added. The loop figures come from ``signoff sim`` runs of the loop deck as committed (``itl2=1000``) at four corners and from plain ngspice runs of the same run deck at ``ss_cold_high`` and ``tt_cold``, whose ``signoff sim`` runs had been made with the earlier ``itl2=200`` and lost their operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - disc delay (ns), hysteresis (mV)
     - startup settle (us)
     - conv q1, q2 error (%)
     - loop pm_deg
   * - ``ss_cold_high``
     - 5.73, 62.1
     - 19.18
     - +10.24, +9.61
     - 70.9
   * - ``ff_hot_low``
     - 4.48, 76.2
     - 11.27
     - -9.22, -10.22
     - 68.1
   * - ``tt_cold``
     - 5.39, 59.4
     - 17.37
     - +0.48, -0.25
     - 70.9
   * - ``tt_hot``
     - 5.13, 78.0
     - 12.95
     - +0.63, -0.49
     - 70.0
   * - ``ss_cold_rc_fast``
     - 5.55, 58.0
     - 17.82 (see below)
     - -9.21, -9.87
     - 69.5
   * - ``ff_hot_rc_slow``
     - 4.91, 78.9
     - 14.07
     - +10.29, +9.62
     - 71.8

Every delay is within the 10 ns of disc_delay, every phase margin above the 60 degrees of loop_stability, every settling time within the 50 us of bias_startup, and every charge error within the 20% of function_corners. The charge errors follow the MIM capacitor corner, which moves C1 and C2 together by about 10%, so the gain ratio, a ratio of MIM capacitors, is not expected to move with it (not run at these corners). The rows bound to tt (function_tt, range1_charge) do not apply at these corners.

The startup bench at ``ss_cold_rc_fast`` stopped with "timestep too small" at 396 us, during the 900 us supply ramp, in the run above. The deck now carries a charge tolerance of 1 fC, as the converter decks do, and a plain ngspice run of the same run deck with that tolerance ended with a settling time of 17.82 us.
