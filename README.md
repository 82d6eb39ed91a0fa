# ORCIF

ORCIF is an auto-ranging current-to-frequency converter IP on IHP SG13G2 (sg13_hv devices, VDDA 3.0 to 3.6 V, -40 to 105 C). It turns a sensor current from 100 pA to 10 uA into events of 100 fC. A folded-cascode OTA holds the input at a virtual ground (VREFL) and integrates on one of two ping-pong feedback capacitors, so one capacitor integrates while its twin is precharged and no input charge waits on a reset. Range 1 integrates the input directly on C1 = 100 fF. Range 2 steers it through a 10:1 NMOS mirror onto C2 = 1 pF, an overall scale of 100. A SystemVerilog controller toggles the pair on every event and chooses the range from event counts against a 4 MHz clock.

```
 IIN --+--[T1]----------------------------+ S (virtual ground at VREFL)
       +--[T2]--[common gate]--[mirror 10:1]--[T3]--+     C1a C1b (100 fF), C2a C2b (1 pF)
       +--[park]--> VREFL                  |        with swap and precharge switches
                                           +--(-)
                                   VREFL --(+) OTA >--- OUT --> disc --> EV
 bias (constant-gm, start-up) --> OTA, disc, common gate       |          |
 drv <-- lsup <-- ctrl (SystemVerilog, VDDD) <-- lsdn <--------+----------+
  +--> swap, precharge and steering switches          CLK, RST_N, FORCE, FRANGE --> EVT, RANGE, OVR
```

## Results

All figures come from the schematic (no layout is extracted yet), from one run of `.ci/run` on a clean clone on 2026-12-22 (`signoff run signoff/orcif.toml`, every bench at tt, ss_hot, ss_cold and ff_hot). The verdict of that run was not a sign-off: rows still open are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt (charge per event, both ranges) | 5% at tt | 4.72% | | | | met |
| function_corners | 20% | 4.72% | no value | no value | 19.45% | open |
| supply_current | 40 uA at tt | 32.0 uA | | | | met |
| disc_delay | 10 ns at ss_hot | | 5.04 ns | | | met |
| loop_stability | 60 deg | 74.7 deg | 75.0 deg | 75.0 deg | 74.1 deg | met |
| bias_startup | 50 us | 6.78 us | 3.24 us | 6.30 us | 1.01 us | met |
| nonlinearity | 2% | 2.02% | no value | no value | 39.2% | open |
| top_rate | 2% at ss_hot | (2.30%) | no value | | | open |
| floor_100p | 10% at ff_hot | | | | 430.8% | open |
| gain_ratio (20 samples at tt) | 95 to 105 | 104.3 to 107.6 | | | | open |
| reset_recovery (own row) | 20% | 4.72% | 6.12% | 7.48% | 19.45% | met |
| overrange_recovery (own row) | 20% | 2.32% | 12.21% | no value | 9.28% | open |
| range_change_iin, range_change_first_period (own rows) | 10 mV, 5% | no value | no value | no value | 241.7 mV, 52.2% | open |

In the conv bench at tt, range-1 events carry 95.3 fC and range-2 events 10.13 pC of input charge, with the pair alternating at every event. The hysteresis, steady_range, model_agreement, logic and flow rows wait for the Python model, the logic bench and the flow. The planted start-up fault was caught by the bias_startup row.

CPU time of one ngspice run in that CI run (single-threaded): conv 285 to 384 s, lin 1984 to 2402 s, floor 428 to 876 s, frange 333 to 385 s, ovr 178 to 1109 s, ratio 172 to 215 s a sample, rsthold 269 to 334 s, supply 179 s, 23,379 s in all. The disc, loop and startup decks printed no CPU time in that run; at tt under `signoff sim` they take 88 s, 10 s and 12 s. The whole run took 60 minutes on 8 cores, twice the aim of 30, and the lin bench alone takes 33 to 40 minutes of one core.

## Blocks

| Block | View | File |
|---|---|---|
| bias | xschem | `xschem/bias.sch` |
| ota | xschem | `xschem/ota.sch` |
| disc | xschem | `xschem/disc.sch` |
| tg, tgw | xschem | `xschem/tg.sch`, `xschem/tgw.sch` |
| mirror | xschem | `xschem/mirror.sch` |
| drv | SPICE | `spice/drv.spice` |
| inv, nand2, nor2, nand3, nor3 (gate leaves of drv) | xschem | `xschem/inv.sch`, `xschem/nand2.sch` and so on |
| lsup, lsdn | xschem | `xschem/lsup.sch`, `xschem/lsdn.sch` |
| core1, pair2, steer, orcif | SPICE | `spice/*.spice` |
| ctrl | SystemVerilog | `rtl/ctrl.sv`, described in `doc/controller.rst` |

The controller runs inside the transistor benches as ngspice d_cosim under Icarus (`spice/ctrl_cosim.spice`), with bridges only at the VDDD boundary. Everything on VDDA is transistors.

## Use

The project needs these tools on the PATH: xschem, ngspice 45 (with its XSPICE code models and `ivlng.so`), Icarus Verilog, Python 3 with pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges the design. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means every failing item is on the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics, builds the controller and runs the whole converter at tt (conv bench), printing its charge per event in both ranges |
| `make test` | the tests of the measurement code and the controller's Icarus benches (pytest) |
| `make signoff` | `signoff run signoff/orcif.toml`, every bench at every corner |
| `bash .ci/run` | what CI runs: installs, builds, `make test`, then `signoff run` on each configuration, the pending list and each bench run's CPU time |

## Open items

`signoff/pending` lists every row not met yet and every part not built yet, each with its reason. Design failures met on the way are kept in `doc/notes/`, and the design review table in `doc/design_review.rst`.
