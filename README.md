# kiesel-window

kiesel-window sizes, draws and characterises window regulators of the FCOC kind (flexible control of output current) on SKY130. The first product, `fcoc3`, holds a 1.0 V output for a microwatt implant front end from a 1.6 V to 1.8 V harvested supply, with 0 to 20 µA of load, at most 4 µA of quiescent current and a 30 pF MIM output capacitor.

The output is held by three blocks. Each block has a charge comparator that turns on its nMOS output device when VOUT falls below the block's lower threshold, and a discharge comparator that turns on its pMOS output device when VOUT rises above the upper threshold. Block A alone regulates every steady load, and blocks B and C, with wider thresholds, join only in transients.

## Status

`fcoc tables` sweeps nfet_01v8 and pfet_01v8 into lookup tables at every corner, temperature and drawn finger width (`doc/devices/README.md`). `fcoc size` sizes the regulator from `specs/fcoc3.toml` and those tables into the record of sizes `build/fcoc3/design.json` and the report of predictions `build/fcoc3/report.json` (`doc/fcoc3/sizing.md`, with block A's light-load and discharge design in `doc/fcoc3/light-load.md`). The three block cells, the servo, the bias and the start-up are written from Jinja2 templates and drawn with gdstk from the project's own primitives, and the ladder is written as a netlist (`doc/fcoc3/servo.md` for the servo, bias and start-up). `fcoc3_core` wires them to the ladder and `fcoc3` adds the 30 pF output capacitor, both as netlists only so far (`doc/fcoc3/regulator.md`). `fcoc proof` compares the predicted thresholds and quiescent current with ngspice and runs the loop margins and a 100 ms power-up (`doc/fcoc3/proof.md`). Everything not built yet is listed in `signoff/pending`.

| Cell | Ports | Contents |
|---|---|---|
| `fcoc3_block_a`, `_b`, `_c` | VDD, VSS, VOUT, VLOW, VHIGH, IBN | charge and discharge comparators, Mn in 7 µm fingers in an isolated p-well, Mp in its own n-well, MOS capacitors on both comparator outputs, a clamp that holds the discharge output just above VOUT, an adaptive discharge tail |
| `fcoc3_ladder` | taps low_c to high_c, servo, VSS | sky130_fd_pr__res_xhigh_po bars, netlist only |
| `fcoc3_servo` | VDD, VSS, VSET, TAP, TOP, DRV, NBIAS | nMOS-input OTA with a common-gate buffer on each drain of its pair, the pMOS driver Mdrv into the ladder top, a MIM capacitor from the ladder top into the VSET-side buffer's source, gate capacitors on the tap input, on the mirror's diode and from DRV to VDD |
| `fcoc3_bias` | VDD, VSS, DRV, IBN_A, IBN_B, IBN_C, NBIAS | pMOS copies of Mdrv, one reference for each block and one for the servo's tail |
| `fcoc3_startup` | VDD, VSS, DRV, TOP | pull-down on DRV while the bias is dead, switched off by a copy of the bias current |
| `fcoc3_core` | VDD, VSS, VSET, VOUT | the ladder, servo, bias, start-up and the three blocks, each block on the taps that `ladder.wiring` names, netlist only |
| `fcoc3` | VDD, VSS, VSET, VOUT | `fcoc3_core` and 24 MIM units of 25 × 25 µm from VOUT to VSS, netlist only |

IBN sinks the block's bias current (62.5 nA at nominal), which the block mirrors into its tails and which the bias cell sources. VSET must be at 1.0 V when VDD rises, or rise with it, because the regulator does not regulate while VSET is absent.

## Use

    make            # Python environment in .venv, device tables, sizing, netlists and layouts into build/
    make test       # build from source, unit tests, fcoc proof, signoff run signoff/fcoc3.toml, print signoff/pending

`make unit` runs the unit tests alone on a clean tree: they sweep their own device tables and size their own design in a temporary folder, unless `FCOC_TABLES` names a folder of tables, as `make test` does with the ones it has just built. `python -m fcoc.sizing.benchmark build/tables specs/fcoc3.toml` prints the time of loading the tables and of sizing from them. `make views` refreshes the committed netlists under `views/`, which the sign-off compares with fresh builds. `make plots` draws the device table figures under `doc/devices/`. `make proof` runs `fcoc proof specs/fcoc3.toml`, the tool's check of its own predictions on the regulator's schematic over the corners, the resistor corners and 30 mismatch samples, into `build/fcoc3/proof.json` (`doc/fcoc3/proof.md`). It exits non-zero and names each threshold or current that misses. `python -m fcoc.sim.first_look build/fcoc3/design.json` sets the thresholds and quiescent current of the regulator's schematic at tt, 27 °C, 1.6 V beside the predictions.

## Tools

The project needs Python 3.11 or later, ngspice, Magic, Netgen, KLayout, the SKY130 kit under `$PDK_ROOT` and the machine's sign-off command, `signoff`. Sign-off is `signoff run signoff/fcoc3.toml`, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Path | Contents |
|---|---|
| `fcoc/` | the package: specification, device tables, sizing, netlist writer, layout primitives, block and cell generators |
| `specs/` | specifications |
| `benches/` | ngspice decks for the sign-off: block A's trip points and current (`block.sp`), its ripple, supply steps and injected current (`block_transient.sp`), the servo's tap, currents, power-up, loop margin, closed-loop peaking and tap movement in a supply step (`servo.sp`), and the regulator's output window and quiescent current (`dc.sp`), ripple (`tri.sp`), supply step (`supply.sp`) and injected current (`inject.sp`) |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `views/` | committed netlists, checked against fresh builds |
| `doc/` | datasheets (not built yet), studies and reports, the review table `doc/design_review.rst` and the CI budget `doc/ci-budget.md` |
| `tests/` | unit tests, `cases/` (own inputs), `fixtures/` (from elsewhere), `faults/` (patches that the sign-off plants in a copy) |
