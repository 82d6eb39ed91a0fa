# ORCIF

ORCIF is an auto-ranging current-to-frequency converter IP on IHP SG13G2 (sg13_hv devices, VDDA 3.0 to 3.6 V, -40 to 105 C). It turns a sensor current from 100 pA to 10 uA into events of 100 fC. A folded-cascode OTA holds the input at a virtual ground (VREFL) and integrates on one of two ping-pong feedback capacitors, so one capacitor integrates while its twin is precharged and no input charge waits on a reset. Range 1 integrates the input directly on C1 = 100 fF. Range 2 steers it through a 10:1 NMOS mirror onto C2 = 1 pF, an overall scale of 100. A SystemVerilog controller toggles the pair on every event and chooses the range from event counts against a 4 MHz clock.

The datasheet (`doc/datasheet.rst`) describes the IP as its users see it: block diagram, ports, operation, every row of the specification with its figures, and the plots.

## Results

The figures come from one run of `.ci/run` on a clean clone with an empty HOME on 2026-12-24, on commit 899e29a (`signoff run signoff/orcif.toml`, every bench at tt, ss_hot, ss_cold and ff_hot, gain_ratio with 20 mismatch samples at tt, and `signoff run signoff/core1.toml`). Every transistor bench simulates core1 from its capacitance-only extraction (`layout/core1.tcl`) and every other block from its schematic, shown as "extracted core1". The model rows run the Python model on parameters that the model and hyst benches extract from their own transistor runs at each corner. The verdict was SIGNOFF OPEN, not a sign-off: the two range-change rows are open and listed in `signoff/pending` with their reasons. `signoff/core1.toml` gave SIGNOFF PASS. A figure in parentheses was printed but not judged at that corner. The datasheet carries the same table.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| function_tt | 5% at tt | 0.81% |  |  |  | extracted core1 | met |
| function_corners | 20% | 0.81% | 10.77% | 10.76% | 10.56% | extracted core1 | met |
| supply_current | 40 uA at tt | 33.5 uA |  |  |  | extracted core1 | met |
| disc_delay | 10 ns at ss_hot |  | 6.11 ns |  |  | schematic | met |
| core1_disc_delay (core1.toml) | 10 ns at ss_hot |  | 9.83 ns |  |  | extracted core1 | met |
| loop_stability | at least 60 deg | 71.7 deg | 72.3 deg | 72.8 deg | 67.2 deg | extracted core1 | met |
| bias_startup | 50 us | 14.8 us | 16.6 us | 22.2 us | 9.8 us | extracted core1 | met |
| nonlinearity | 2% | 1.12% | 1.14% | 1.00% | 1.25% | extracted core1 | met |
| top_rate | 2% at ss_hot | (1.25%) | 1.14% | (1.14%) | (1.37%) | extracted core1 | met |
| floor_100p | 10% at ff_hot |  |  |  | 0.58% | extracted core1 | met |
| floor_10p (stretch, 70 C) | 10% at ff_hot |  |  |  | 1.65% | extracted core1 | printed |
| gain_ratio (20 samples at tt) | 95 to 105 | 97.00 to 99.42 |  |  |  | extracted core1 | met |
| hysteresis | 10 to 30% | 17.3 to 18.3% | 17.0 to 17.3% | 17.1 to 18.2% | 17.2 to 18.9% | model, gains from extracted core1 | met |
| steady_range | 0 | 0 | 0 | 0 | 0 | model, gains from extracted core1 | met |
| model_agreement | 3% | 0.60% | 0.81% | 0.70% | 0.71% | model and extracted core1 | met |
| logic_bench | 0 | 0 |  |  |  | RTL, Icarus | met |
| logic_reset | 0 | 0 |  |  |  | RTL, Icarus | met |
| flow_clean | 0 | 0 |  |  |  | routed ctrl | met |
| flow_setup | at least 0 ns | 39.0 ns |  |  |  | routed ctrl | met |
| flow_hold | at least 0 ns | 0.085 ns |  |  |  | routed ctrl | met |
| range_change_iin (own row) | 10 mV | 10.2 mV | 29.1 mV | 302.1 mV | 23.6 mV | extracted core1 | open |
| range_change_first_period (own row) | 5% | 8.17% | 2.81% | 37.4% | 2.06% | extracted core1 | open |
| iin_offset (own row) | 10 mV | 2.43 mV | 3.96 mV | 2.79 mV | 2.20 mV | extracted core1 | met |
| range1_charge (own row) | 1% at tt | 0.81% |  |  |  | extracted core1 | met |
| reset_recovery (own row) | 20% | 0.79% | 10.77% | 10.74% | 9.24% | extracted core1 | met |
| power_on_recovery (own row) | 20% | 0.81% | 10.77% | 10.75% | 9.24% | extracted core1 | met |
| overrange_recovery (own row) | 20% | 7.21% | 16.55% | 18.43% | 17.62% | extracted core1 | met |
| controller_rules (own row) | 0 | 0 |  |  |  | RTL, Icarus | met |

The three planted faults were caught in that run: the bias start-up gate by bias_startup, the mirror's fifth output unit by hysteresis (the hyst bench at every corner) and the controller's up rule by logic_bench. The layout fault of core1 was caught by LVS.

That run spent 19,561 CPU seconds of ngspice, faults included, with the longest run 831 s (lin at ss_cold), against the budget of 10,000 s (open in `signoff/pending`); the whole `.ci/run` took 52 minutes on 8 cores. Per bench: ratio 3,953 s (20 samples), lin 3,102 s, model 2,297 s, loop 1,766 s, ovr 1,481 s, iin 1,232 s, conv 905 s, frange 891 s, rsthold 843 s, hyst 666 s and its fault's reruns 669 s, pwrup 681 s, floor 581 s, supply 223 s, startup 123 s and its fault's reruns 95 s, disc 53 s. Every bench that also ran in the CI run of commit d65bfe6 took 1.3 to 1.7 times its CPU time there, although its deck changed only in the controller's fast overrange rule and the 1.36 ns co-simulation delay; the cause of the rise was not looked into. How the windows, steps and tolerances were chosen is in the note CI budget.

## Blocks

| Block | View | File |
|---|---|---|
| bias | xschem | `xschem/bias.sch` |
| ota | xschem | `xschem/ota.sch` |
| disc | xschem | `xschem/disc.sch` |
| tg, sw | xschem | `xschem/tg.sch`, `xschem/sw.sch` |
| mirror | xschem | `xschem/mirror.sch` |
| cg (regulated common gate, described in `doc/cg.rst`) | xschem | `xschem/cg.sch` |
| drv | SPICE | `spice/drv.spice` |
| inv, nand2, nor2, nand3, nor3 (gate leaves of drv) | xschem | `xschem/inv.sch`, `xschem/nand2.sch` and so on |
| lsup, lsdn | xschem | `xschem/lsup.sch`, `xschem/lsdn.sch` |
| por (power-on hold, described in `doc/power_on_hold.rst`) | xschem | `xschem/por.sch` |
| core1, pair2, steer, orcif | SPICE | `spice/*.spice` |
| range-2 threshold network (mirror unit MCMP, 63 kOhm and 1 pF on vth, described in the note Range-2 top point after a reset) | xschem and SPICE | `xschem/mirror.sch`, `spice/orcif.spice` |
| core1 layout | Magic Tcl | `layout/core1.tcl`, described in `doc/core1_layout.rst`, judged by `signoff/core1.toml` |
| ctrl | SystemVerilog | `rtl/ctrl.sv`, described in `doc/controller.rst` |
| ctrl, placed and routed | stock OpenROAD flow | `flow/config.mk`, `flow/ctrl.sdc`, `flow/run.sh`, described in `doc/flow.rst` |
| model | Python | `model/`, described in `doc/model.rst`, judged by the model and hyst benches |

The controller runs inside the transistor benches as ngspice d_cosim under Icarus (`spice/ctrl_cosim.spice`), with bridges only at the VDDD boundary. Everything on VDDA is transistors.

## Use

The project needs these tools on the PATH: xschem, ngspice 45 (with its XSPICE code models and `ivlng.so`), Icarus Verilog, Python 3 with pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, OpenROAD, Yosys and OpenSTA (`sta`) with OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the sign-off tool that judges the design. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means every failing item is on the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws core1 in Magic (`build/layout/core1.gds`), writes the schematic that LVS compares with it |
| `make sim` | netlists the schematics, builds the controller and runs the whole converter at tt (conv bench), printing its charge per event in both ranges |
| `make test` | the tests of the measurement code and the controller's Icarus benches (pytest) |
| `make signoff` | `signoff run signoff/orcif.toml`, every bench at every corner |
| `make flow` | the controller through the stock OpenROAD flow alone, as the flow bench runs it (`doc/flow.rst`) |
| `make autorange` | the two auto-ranging runs with the clock running, outside CI (`doc/autoranging.rst`) |
| `make crossings` | disc, startup, loop and conv at the crossing corners, outside CI (`doc/crossings.rst`) |
| `make floor-mismatch` | five mismatch samples of the floor bench at ff_hot, outside CI (`doc/floor_mismatch.rst`) |
| `make swapwave` | the waveform run of the datasheet's swap figure, outside CI |
| `make plots` | the datasheet's figures from a full run's folder (`LIN_RUN`) and the swapwave run; needs matplotlib (`pip install matplotlib`) |
| `make sweep` | the model's six-decade sweep with the controller's rules, on parameters from the model bench at tt, outside CI (`doc/model.rst`) |
| `make rebuild` | the model's exponential current rebuilt from its event train, on the same parameters, outside CI (`doc/model.rst`) |
| `bash .ci/run` | what CI runs: installs, builds, `make test`, then `signoff run` on each configuration, the pending list and each bench run's CPU time |

## Open items

`signoff/pending` lists every row not met yet and every part not built yet, each with its reason. Design failures met on the way are kept in `doc/notes/`, and the design review table in `doc/design_review.rst`.
