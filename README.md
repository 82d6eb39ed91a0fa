# ORCIF

ORCIF is an auto-ranging current-to-frequency converter IP on IHP SG13G2 (sg13_hv devices, VDDA 3.0 to 3.6 V, -40 to 105 C). It turns a sensor current from 100 pA to 10 uA into events of 100 fC. A folded-cascode OTA holds the input at a virtual ground (VREFL) and integrates on one of two ping-pong feedback capacitors, so one capacitor integrates while its twin is precharged and no input charge waits on a reset. Range 1 integrates the input directly on C1 = 100 fF. Range 2 steers it through a 10:1 NMOS mirror onto C2 = 1 pF, an overall scale of 100. A SystemVerilog controller toggles the pair on every event and chooses the range from event counts against a 4 MHz clock.

```
 IIN --+--[T1]----------------------------+ S (virtual ground at VREFL)
       +--[T2]--[cg]-----------[mirror 10:1]--[T3]--+     C1a C1b (100 fF), C2a C2b (1 pF)
       +--[park]--> VREFL                  |        with swap and precharge switches
                                           +--(-)
                                   VREFL --(+) OTA >--- OUT --> disc --> EV
 bias (constant-gm, start-up) --> OTA, disc, cg                |          |
 drv <-- lsup <-- ctrl (SystemVerilog, VDDD) <-- lsdn <--------+----------+
  +--> swap, precharge and steering switches          CLK, RST_N, FORCE, FRANGE --> EVT, RANGE, OVR
```

## Results

All figures come from the schematic (no layout is extracted yet), from the second of two runs of `.ci/run` on a clean clone on 2026-12-23 (both gave the same figures) (`signoff run signoff/orcif.toml`, every bench at tt, ss_hot, ss_cold and ff_hot, gain_ratio with 20 mismatch samples at tt). The verdict of that run was SIGNOFF OPEN, not a sign-off: rows still open are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt (charge per event, both ranges) | 5% at tt | 3.44% | | | | met |
| function_corners | 20% | 3.44% | 10.35% | no value (1) | 18.15% | open |
| supply_current | 40 uA at tt | 31.9 uA | | | | met |
| disc_delay | 10 ns at ss_hot | | 5.01 ns | | | met |
| loop_stability | 60 deg | 74.7 deg | 75.0 deg | 75.0 deg | 74.1 deg | met |
| bias_startup | 50 us | 6.78 us | 3.24 us | 6.30 us | 1.01 us | met |
| nonlinearity | 2% | 2.02% | 11.8% | no value (1) | 39.1% | open |
| top_rate | 2% at ss_hot | (2.31%) | 0.93% | | | met |
| floor_100p | 10% at ff_hot | | | | 430.8% | open |
| floor_10p (stretch, 70 C) | 10% at ff_hot | | | | 1404% | printed |
| gain_ratio (20 samples at tt) | 95 to 105 | 102.78 to 106.14 | | | | open |
| reset_recovery (own row) | 20% | 3.44% | 6.15% | 7.58% | 18.16% | met |
| overrange_recovery (own row) | 20% | 2.04% | 11.33% | no value (1) | 21.1% | open |
| range_change_iin (own row) | 10 mV | 305.5 mV | 213.5 mV | 345.9 mV | 241.7 mV | open |
| range_change_first_period (own row) | 5% | 65.2% | 46.6% | 69.4% | 54.5% | open |
| controller_rules (own row) | 0 | 0 | | | | met |

(1) ngspice stopped with "timestep too small" at ss_cold (conv at 92.2 us, lin at 424.1 us, ovr at 24.0 us); the cause is open and described in the note Time step collapse at ss_cold.

In the conv bench at tt, range-1 events carry 96.6 fC and range-2 events 10.02 pC of input charge, with the pair alternating at every event. The hysteresis, steady_range, model_agreement, logic and flow rows wait for the Python model, the logic bench and the flow. The planted start-up fault was caught by the bias_startup row.

CPU time of one ngspice run in that CI run (single-threaded, on this machine): conv 55 to 74 s, lin 233 to 264 s (139 s to the stop at ss_cold), floor 134 and 137 s, frange 66 to 78 s, ovr 136 to 163 s (68 s to the stop at ss_cold), ratio 63 to 83 s a sample, rsthold 64 to 79 s, supply 68 s, disc 38 s, loop 5 to 8 s, startup 7 to 8 s, and the fault's four startup reruns 6 to 8 s; 4,140 s in all, the longest run 264 s. The whole `.ci/run` took 10 minutes 27 seconds on 8 cores. How the windows and steps were chosen is in the note CI budget.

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
| core1 layout | Magic Tcl | `layout/core1.tcl`, described in `doc/core1_layout.rst`, judged by `signoff/core1.toml` |
| ctrl | SystemVerilog | `rtl/ctrl.sv`, described in `doc/controller.rst` |

The controller runs inside the transistor benches as ngspice d_cosim under Icarus (`spice/ctrl_cosim.spice`), with bridges only at the VDDD boundary. Everything on VDDA is transistors.

## Use

The project needs these tools on the PATH: xschem, ngspice 45 (with its XSPICE code models and `ivlng.so`), Icarus Verilog, Python 3 with pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, and `signoff`, the sign-off tool that judges the design. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means every failing item is on the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws core1 in Magic (`build/layout/core1.gds`), writes the schematic that LVS compares with it |
| `make sim` | netlists the schematics, builds the controller and runs the whole converter at tt (conv bench), printing its charge per event in both ranges |
| `make test` | the tests of the measurement code and the controller's Icarus benches (pytest) |
| `make signoff` | `signoff run signoff/orcif.toml`, every bench at every corner |
| `make autorange` | the two auto-ranging runs with the clock running, outside CI (`doc/autoranging.rst`) |
| `make crossings` | disc, startup, loop and conv at the crossing corners, outside CI (`doc/crossings.rst`) |
| `make floor-mismatch` | five mismatch samples of the floor bench at ff_hot, outside CI (`doc/floor_mismatch.rst`) |
| `bash .ci/run` | what CI runs: installs, builds, `make test`, then `signoff run` on each configuration, the pending list and each bench run's CPU time |

## Open items

`signoff/pending` lists every row not met yet and every part not built yet, each with its reason. Design failures met on the way are kept in `doc/notes/`, and the design review table in `doc/design_review.rst`.
