CI budget
=========

The whole of ``.ci/run`` may spend at most 10,000 CPU seconds of ngspice, the planted fault's reruns included, and no single ngspice run may take more than 15 minutes, so that CI fits its 120 minutes on a machine with 2 cores that runs 1.5 times slower than this one. The budget below aimed at about 6,600 CPU seconds here, and every run under 10 minutes here. Since core1 is simulated from its extraction and the converter decks carry a charge tolerance of 1 fC, the measured total is 10,804 s, above the budget (section Measured in CI).

Cost of a run
-------------

A run costs (accepted time points) x (time per point). The time per point grows with the device count (about 7 to 9 ms a point with the 156-device drv of gate leaves, where the first-cut drv of 272 devices cost about 15 ms). The time points come from two sources:

- switching: every event costs 800 to 900 accepted points at the default tolerances (2,000 with abstol=1e-15 and chgtol=1e-17), whatever the maximum step;
- quiet integration: the window divided by the maximum step.

With ``chgtol=1e-15``, which every converter deck now needs so that no run stops at a trip of the discriminator (note Time step stop with the extracted core), an event costs about twice as many points, and the extracted core1 and the repaired blocks (587 MOS devices in all, 200 of them the ten-copy C2 switches) cost about 11 ms a point. KLU gave the same figures as the default solver at about 13% less CPU (conv at tt, 139 s against 159 s in a pair of runs made together), so the converter decks and floor use it.

Windows therefore hold one discarded interval and two measured periods a point, sized from the slowest corner (conv, lin, frange, ratio), or five periods where the review asks for five correct events (rsthold and ovr), and the maximum step is as long as a 20 ns run of the same deck allows.

Maximum step
------------

Each long deck was run once at tt with a 20 ns maximum step and once at the chosen step, on the schematic, with the same run.sp apart from the step (dev runs under ``signoff sim`` and plain ngspice, 2026-12-23). The CPU times were read while other runs shared the machine, so they compare only roughly. The solver for the chosen-step runs of lin (200 ns, tight tolerances), floor at tt, frange (200 ns), rsthold and ratio was KLU, which the committed decks do not use; the figures do not depend on it.

.. list-table::
   :header-rows: 1

   * - Deck (window)
     - Figure
     - 20 ns step
     - Chosen step
     - CPU s, 20 ns / chosen
   * - conv (101 us)
     - q1_err_pct, q2_err_pct
     - -3.4368, 0.2425
     - 200 ns: -3.4406, 0.2426
     - 84 / 70
   * - lin (724 us)
     - nonlin_pct, shortfall_10u_pct, err_1n_pct
     - 2.0217, 2.3095, 0.0414
     - 200 ns: 2.0216, 2.3089, 0.0404
     - 863 / 623
   * - lin, default tolerances (724 us)
     - nonlin_pct, shortfall_10u_pct, err_1n_pct
     - 2.0217, 2.3095, 0.0414 (abstol=1e-15, chgtol=1e-17)
     - 200 ns: 2.0205, 2.3082, 0.0383
     - 863 / 249
   * - floor at tt (273.5 us)
     - err_100p_pct, err_10p_pct
     - 0.5151, 5.2426
     - 500 ns: 0.5090, 5.2357
     - 329 / 150
   * - floor at tt, 70 C (273.5 us)
     - err_100p_pct, err_10p_pct
     - 9.9650, 100.613
     - 500 ns: 9.9673, 100.66
     - 381 / 131
   * - frange (726.1 us)
     - iin_mv, first_err_pct
     - 305.51, 65.154
     - 200 ns: 305.508, 65.162 (500 ns: 305.508, 65.176)
     - 196 / 73 (500 ns: 66)
   * - rsthold (219 us)
     - q_err_pct
     - 3.4412
     - 200 ns: 3.4392
     - 120 / 77
   * - ratio, sample 1 (105.5 us)
     - gain_ratio
     - 104.1
     - 200 ns: 104.1
     - 86 / 66
   * - supply (100 us)
     - idd_ua
     - 31.9263
     - 200 ns: 31.9263
     - 86 / 62
   * - ovr (41 us)
     - q_err_pct
     - 2.0255
     - 200 ns: 2.0202
     - 188 / 196
   * - pwrup (143 us)
     - q_err_pct, iin_mv
     - 3.3798, 0.015449
     - 200 ns: 3.3777, 0.015441
     - 88 / 67
   * - iin (236.5 us)
     - offset_mv, r2_10u_mv, r2_1u_mv
     - 2.4499, 2.4499, 0.3418
     - 200 ns: 2.4501, 2.4501, 0.3416
     - 156 / 115
   * - model, converter segments (126.7 us)
     - err_pct; err_30n_pct, err_10u_pct
     - 0.3289; 0.2106, -0.2106
     - 200 ns: 0.3285; 0.2044, -0.2140
     - 477 / 452
   * - hyst, converter segments (51.9 us)
     - hyst_pct, narrowest and widest band
     - 17.24, 18.39
     - 200 ns: 17.25, 18.31
     - 148 / 130

ovr keeps the 20 ns step: its 4 MHz clock already sets a breakpoint every 125 ns, and the longer step saved nothing. disc, loop and startup are short and keep their own steps. Every chosen step moved its figures by less than 0.01 points (0.05 points for the 10 pA reading at 70 C), far inside the resolution the rows need.

Budget per bench
----------------

Runs per bench follow the rows it feeds: a row without corners runs at all four, gain_ratio runs 20 mismatch samples at tt, floor runs at ff_hot and at ff_hot with 70 C, supply at tt and disc at ss_hot. The planted start-up fault reruns the startup bench. The estimate takes the chosen-step cost at tt for every corner. It was made on the schematic at the default charge tolerance, before the extracted core1; the measured figures that replace it follow.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Estimate a run (s)
     - Estimate (s)
   * - lin
     - 4
     - 250
     - 1,000
   * - ratio
     - 20
     - 66
     - 1,320
   * - ovr
     - 4
     - 180
     - 720
   * - conv
     - 4
     - 75
     - 300
   * - rsthold
     - 4
     - 77
     - 310
   * - frange
     - 4
     - 73
     - 290
   * - floor
     - 2
     - 140
     - 280
   * - pwrup
     - 4
     - 70
     - 280
   * - supply
     - 1
     - 62
     - 60
   * - iin
     - 4
     - 115
     - 460
   * - disc, loop, startup and the fault's startup reruns
     - 14
     - 5 to 40
     - 200
   * - all
     -
     -
     - about 5,200, before the pair2 and loop changes below

Measured in CI
--------------

One clean-clone run of ``.ci/run`` on this machine (8 cores, 2026-12-23, commit d65bfe6, empty HOME) spent 10,804 CPU seconds of ngspice, faults included, and its longest run took 563 s (lin at ss_cold); the whole of ``.ci/run`` took about 27 minutes. Per bench: ratio 2,621 s, lin 2,146 s, loop 1,175 s, ovr 1,118 s, iin 812 s, rsthold 578 s, frange 569 s, conv 556 s, pwrup 509 s, floor 406 s, supply 138 s, startup 71 s, the fault's startup reruns 69 s and disc 36 s.

A second clean-clone run, of commit e61e8bb (which adds 5 fF of wire load on vth and changes tests and documents only), gave the same figures to three digits but spent 14,273 CPU seconds, its longest run 634 s (lin); every bench took about 30% longer, so the machine itself ran slower during that run. The whole of ``.ci/run`` took about 35 minutes.

The total of the first run misses the budget by 804 s, and on a machine with 2 cores that runs 1.5 times slower it would take about 135 minutes. The largest single step up came from the loop bench, whose operating point now needs up to 1,000 Newton iterations per gmin step (note Loop operating point), and from the charge tolerance. The windows of ratio (101 us) and lin (731.5 us) changed after the step comparisons above and were not compared again at a 20 ns step. The budget is listed in ``signoff/pending`` until it is met, for example by a discriminator output stage that lets the decks go back to the default charge tolerance, or by an operating point for the loop bench that needs no long gmin stepping.

A third clean-clone run, of commit 899e29a (2026-12-24), with the model, hyst, logic and flow benches and the mirror fault added, spent 19,561 CPU seconds, and its longest run took 831 s (lin at ss_cold), 69 s short of the 15-minute limit; the whole of ``.ci/run`` took 52 minutes. Per bench: ratio 3,953 s, lin 3,102 s, model 2,297 s, loop 1,766 s, ovr 1,481 s, iin 1,232 s, conv 905 s, frange 891 s, rsthold 843 s, pwrup 681 s, the mirror fault's hyst reruns 669 s, hyst 666 s, floor 581 s, supply 223 s, startup 123 s, the start-up fault's reruns 95 s and disc 53 s. Each bench that also ran at d65bfe6 took 1.3 to 1.7 times its CPU time there, while its deck changed only in the controller's fast overrange rule and the 1.36 ns co-simulation delay. The cause of that rise was not looked into. At these figures the budget is missed by nearly a factor of two, and a 2-core machine 1.5 times slower would take about four hours.

Model benches
-------------

The model and hyst benches are command benches, each with a block run of a few seconds and one converter run (document Behavioural model). Their 20 ns comparisons above were plain ngspice runs of the converter deck that the tt run generated, with only the step changed, and the figures were computed by the benches' own extraction (2026-12-23, commit 7fb0e0b). The segments were lengthened afterwards for margin at the slow corners (to 130.2 us and 56.0 us), which adds quiet time and at some corners one event, and the comparison was not repeated. The converter runs are set by their events, about a thousand accepted points each, so the longer step saves little. CPU seconds of the dev runs of commit c276332 (block run + converter run):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - model
     - 8 + 479
     - 8 + 423
     - 16 + 495
     - 7 + 469
   * - hyst
     - 11 + 157
     - 8 + 117
     - 15 + 147
     - 7 + 144

At four corners, with the mirror fault's reruns of hyst at four corners, they add about 1,900 s and 1,200 s to CI.

Controller flow
---------------

The flow bench runs no ngspice, so it adds nothing to the budget above, but it lengthens CI. Two ``signoff sim signoff/orcif.toml flow`` runs on this machine (commits 483d24d and d2f3223, 2026-12-23) took 9.4 and 9.2 minutes with the flow on 2 cores and 16 and 15 minutes of CPU, all of it OpenROAD and Yosys. Its effect on the length of a whole ``.ci/run`` has not been measured yet.
