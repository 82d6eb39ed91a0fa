Controller flow
===============

The controller (module ``ctrl`` in ``rtl/ctrl.sv``, default parameters) is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts flow of the PDK's ihp-sg13g2 platform, through ``flow/run.sh``. The script runs the flow's own Makefile up to its ``finish`` target with ``flow/config.mk`` and ``flow/ctrl.sdc``, on 2 cores, with the work folder, results, logs and reports under the folder it is given and Yosys's temporary files in ``/tmp``. Nothing of the flow is copied or changed.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - synthesis
     - Yosys with the slang front end, flat
     - the RTL is SystemVerilog
   * - corners
     - ``slow`` (sg13g2_stdcell, 1.08 V, 125 C) and ``fast`` (1.32 V, -40 C)
     - the ends of VDDD (1.08 to 1.32 V)
   * - hold margin
     - 0.1 ns
     - the flow repairs hold at the fast corner with some margin
   * - die and core
     - 290 um square die, core from 20 um to 270 um
     - the platform's power ring needs a core of at least 100 um, 20 um inside the die, and 1,362 cells after synthesis fill about a third of it
   * - clock tree
     - at most 8 sinks a cluster, buffers every 100 um
     - the Liberty fanout limit of 8 binds the clock tree as well
   * - fill
     - ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only
     - the PDK's DRC flags the platform's decap cells in the fill (Metal1 spacing, rule M1.b)
   * - seed
     - ``OR_SEED = 1``
     - repeatable detailed routing

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Constraint
   * - CLK
     - 250 ns (4 MHz), both edges used (``range_late`` on the falling edge)
   * - EV
     - a clock of 50 ns, the fastest range-1 event train of the testbenches (20 MHz)
   * - clock uncertainty
     - 0.25 ns on both clocks
   * - RST_N, FORCE, FRANGE
     - input delay 50 ns after CLK, driven by ``sg13g2_buf_1``
   * - RSEL, HOLD, RESTORE, EVT, RANGE (``evt_range``), OVR
     - output delay 50 ns before CLK, 10 fF load
   * - PH
     - output delay 10 ns before EV, 10 fF load
   * - CLK to EV
     - false path: the falling-edge range copy and the host inputs reach the tag register, which the clock domain reads a clock later
   * - EV to CLK
     - at most 50 ns (one EV period) of data path for the Gray count into its two-flop synchroniser, and no hold check. The tag register and the EV level seen by its own synchroniser are false paths.
   * - derate
     - ``set_timing_derate -early 0.95 -late 1.05``

The tag register is named in the SDC by the output pins of its flip-flops, because the timer inside this installation's OpenROAD crashed (signal 11, while seeding clock arrivals) when the tag nets were named in ``-through``.

Flow bench
----------

The command bench ``flow`` (``flow/flow_bench.py``) runs ``flow/run.sh`` in its signoff run folder and reads the flow's own reports:

.. list-table::
   :header-rows: 1

   * - Figure
     - Read from
     - Row
   * - ``violations``
     - markers in the detailed router's report (``5_route_drc.rpt``) plus the net and pin violations of the last antenna check in the routing log
     - flow_clean (0)
   * - ``setup_slack_ns``
     - the worst slow-corner path of ``report_checks -path_delay max`` in ``6_finish.rpt``
     - flow_setup (at least 0)
   * - ``hold_slack_ns``
     - the worst fast-corner path of ``report_checks -path_delay min`` in ``6_finish.rpt``
     - flow_hold (at least 0)
   * - ``out_delay_ns``
     - OpenSTA on the routed netlist with its parasitics, slow corner
     - none (it sets the controller's delay in the co-simulation)

The flow reports one path per path group, the worst over both corners, so a group whose worst path lies at the other corner would hide a figure. The bench therefore accepts a slack only where the flow's own worst slack over both corners (``6_report.json``) equals it, and then prints the unrounded value from there. A missing report, a missing section, an unparsed slack line, a failed flow step or a failed OpenSTA run makes the bench exit non-zero. The report reading is tested on excerpts in ``tests/cases/flow``.

``out_delay_ns`` is the latest arrival at any output of the routed controller at the slow corner (derated), from the clock or input edge that launches it, with every input taken at time zero (``flow/output_delay.tcl``).

Results
-------

The figures below come from ``signoff sim signoff/orcif.toml flow --out build/dev_flow2`` on commit d2f3223 (2026-12-23), the routed layout of the controller with its fast overrange rule, at the flow's slow and fast Liberty corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - routing DRC and antenna violations
     - 0
     - flow_clean, met
   * - worst setup slack, slow corner, derated
     - 38.995 ns (PH against its 10 ns output delay in the EV domain)
     - flow_setup, met
   * - worst hold slack, fast corner, derated
     - 0.085 ns (clock domain)
     - flow_hold, met
   * - slowest output path, slow corner, derated
     - 1.361 ns, CLK to RSEL through ``range_q``
     -
   * - cells after synthesis
     - 1,362, of which 163 flip-flops
     -
   * - run time
     - 9.2 minutes on 2 cores, 15 minutes of CPU
     -

The worst setup path of the clock domain, ``range_q`` to ``range_late`` on the falling edge, has 124 ns of slack, and the Gray bus arrives 49.4 ns inside its 50 ns bound. The flow added 332 buffers in its timing repair, 223 of them hold buffers on 151 endpoints after the clock tree. The flow does not run the PDK's KLayout DRC or LVS on the controller, and the figures are the flow's own.

An earlier run on commit 483d24d, before the fast rule was added to the RTL, gave 0 violations, 38.995 ns, 0.085 ns and an output delay of 1.257 ns (CLK to RSEL), with 1,420 cells. ``flow/run.sh`` alone on those inputs gave the same figures.

Co-simulation delay
-------------------

The ``d_cosim`` instance of ``spice/ctrl_cosim.spice`` delays every controller output by the slowest output path of the routed controller at the slow corner, 1.36 ns (1.361 ns from CLK to RSEL through ``range_q``, flow bench run above). The input bridges keep their 1 ps and the output bridges their 1 ns edges, as before.

With the 1.36 ns delay the conv testbench at tt gave charge errors of 0.8074% in range 1 and -0.4415% in range 2 (``signoff sim signoff/orcif.toml conv --corner tt``, commit ebd907e, 2026-12-23, extracted core1, 188 CPU s). A run with 1.26 ns on the controller before the fast rule gave 0.8074% and -0.4405% (commit 3b055f3, 182 CPU s), and the clean-clone CI run with 1 ns gave 0.81% at tt.
