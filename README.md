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

RESULTS_TABLE

## Blocks

| Block | View | File |
|---|---|---|
| bias | xschem | `xschem/bias.sch` |
| ota | xschem | `xschem/ota.sch` |
| disc | xschem | `xschem/disc.sch` |
| tg, tgw | xschem | `xschem/tg.sch`, `xschem/tgw.sch` |
| mirror | xschem | `xschem/mirror.sch` |
| drv | xschem | `xschem/drv.sch` |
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
