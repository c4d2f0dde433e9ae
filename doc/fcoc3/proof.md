# FCOC3 proof

`fcoc proof specs/fcoc3.toml` is the tool's check of its own predictions. It runs the regulator's schematic in ngspice with the netlists that `fcoc netlist` wrote and compares what it measures with `design.json` and `report.json`. The sign-off does not make these comparisons. `make proof` runs it after `make all`, and `make test` runs it after the unit tests and before `signoff run`. Every deck includes the kit's model files with the sign-off's switches ahead of them, and one ngspice process runs each corner, looping over its temperatures, supplies, loads or seeds inside its control script. Every figure, its limit and the deck that made it are written to `build/fcoc3/proof.json`.

| Run | What was run |
|---|---|
| P1 | the `fcoc proof specs/fcoc3.toml` step of `.ci/run` on commit 3291d48 in a fresh clone, on 8 cores |
| P2 | the same step of the `.ci/run` under `taskset -c 0,1` (doc/ci-budget.md), for its time |
| B1 | `signoff sim signoff/fcoc3.toml block --corner tt --schematic --at vdd=1.6` and the same for `dc` with `--samples 0`, the sign-off's own benches at the comparison point |

## Sections

| Section | Decks | Points | Limit |
|---|---|---|---|
| thresholds | one a process at res nom and one at tt for each of res high and res low, and one of 30 mismatch seeds | 42 corner points and 30 seeds | each threshold within 20 mV of its prediction, each tap within the ladder's quantisation of its ratio, the order of the sections, block A's dead band at least the sizing's least |
| quiescent | the same runs | the same | within 25 % of the prediction |
| loops | one for each of the seven corner sets | 42 corner points | 45° of phase margin for every charge and discharge loop and for the servo, at most 1 dB of servo peaking, a settled cycle of at most 1 mV |
| powerup | one a process | 5 processes × 3 temperatures at 1.6 V | VOUT in 0.90 V to 1.10 V and the bias live at 110 ms |

The threshold deck runs first. A netlist that is not there, a deck that ngspice refuses or that stops half way, and a figure that is missing, printed twice or not a number each end the proof with a failure, never with an empty pass. If a threshold or the quiescent current misses, the loop and power-up sections are not run. A section whose key (`proof:loops`, `proof:powerup`) is in `signoff/pending` prints its misses as open and does not fail, and it fails once it has no miss left, so that its row is removed.

## Thresholds and quiescent current

Once the supply has ramped to VDD in 100 µs, VOUT is forced from 0.85 V to 1.15 V over 3 ms, 0.1 mV/µs, and each section's threshold is the VOUT at which its comparator output (gate_n for V_low, gate_p for V_high) last falls through VDD/2. The supply current is averaged over 20 µs around VOUT = VSET, where both of block A's output devices are off. The mismatch deck loads tt with `MC_MM_SWITCH=1` and draws each sample with `setseed N` and `mc_source` for seeds 1 to 30. A looped point agrees with a deck of its own point within 0.2 mV, and a looped seed with a deck that sets `.option seed` to the same seed (`tests/test_proof_thresholds.py`).

The prediction of a threshold is the tap voltage at the point's resistor corner and temperature plus the comparator's systematic offset from the device tables (`report.json`, `thresholds`). The prediction of the supply current depends on the resistor corner and temperature only (`report.json`, `quiescent`). The tap under each block's ends, as `ladder.wiring` names it, must lie within the ladder's quantisation of the specification's ratio of VSET. Each bar length is snapped to the 5 nm grid, and the bound adds half a grid step of every bar, 182 µV for fcoc3. The least dead band of block A is stated by the sizing (`report.json`, `dead_band`): its input pairs hold three sigma of their offset difference within half the 40 mV dead band, so no sample may show less than 20 mV.

| Figure (run P1) | Corners (42 points) | Mismatch (30 seeds at tt, 27 °C, 1.6 V) |
|---|---|---|
| largest threshold error | +3.0 mV, V_low,C at tt, 85 °C, res high, 1.8 V | +12.7 mV, V_high,A at seed 12 |
| largest error of block A | +1.9 mV, V_low,A at tt, 85 °C, res high, 1.8 V | +12.7 mV, V_high,A at seed 12 |
| least dead band of block A | 30.2 mV at ff, 85 °C, 1.8 V | 26.7 mV at seed 6 |
| quiescent current | 2.43 µA to 3.39 µA | 2.60 µA to 3.03 µA |
| largest quiescent error | +16.4 % at tt, −40 °C, res high, 1.8 V (2.45 µA against 2.11 µA) | −9.8 % at seed 28 |
| largest tap error | 11 µV | |

Every threshold is met at every point and seed, and every tap, order and dead band. At the corners the errors stay within 3 mV, as in the first look. Over mismatch, seed 12 lifts every threshold by 10 mV to 13 mV together, which is the servo's own offset carried to every tap and not the comparators'. The quiescent current reads up to 14 % below its prediction at 85 °C because ngspice leaves the ladder's temperature coefficient out (N18 of `doc/design_review.rst`), and up to 16 % above it at −40 °C and res high.

At tt, 27 °C, 1.6 V the proof's block A thresholds are compared with the sign-off's block bench, which drives block A from ideal 0.98 V and 1.02 V sources (run B1: 0.98013 V and 1.0171 V, against 0.9815 V and 1.0173 V in the regulator), and its supply current with the dc bench's `iq_ua` (2.8209 µA, against 2.833 µA). The test allows 5 mV and 5 %, where a swapped edge is 40 mV away.

## Loop margins

Each corner deck holds nine block instances with their loops broken, the charge loop of each block at 2 µA and 20 µA of load and its discharge loop with 10 µA pushed in, two closed copies of block A for the settled cycle, and the whole `fcoc3` with the servo broken at its tap. The blocks are driven from ideal V_low and V_high sources at the predicted thresholds and from an ideal reference at the predicted current, and each loads the real MIM output capacitor. The charge loop is broken at the gate of XC2 and the discharge loop at the gate of XD2, as in `tests/test_charge_loop_ac.py` and `tests/test_discharge_loop_ac.py`. The servo's loop gain at the tap combines a voltage and a current injection, because the voltage ratio alone rose back above unity from about 1.4 MHz at tt, −40 °C, 1.6 V. The closed loop from VSET to the tap carries the regulator at 2 µA. The settled cycle is VOUT's peak to peak from 220 µs to 320 µs on block A alone, after its load falls from 20 µA to 0 µA or 0.2 µA at 20 µs.

| Figure (run P1) | Met | Worst, at |
|---|---|---|
| charge A at 20 µA | 42 of 42 | 56.4° at ss, 85 °C, 1.8 V |
| charge B at 20 µA | 42 of 42 | 58.6° at ss, 85 °C, 1.8 V |
| charge C at 20 µA | 42 of 42 | 61.2° at ss, 85 °C, 1.8 V |
| charge A at 2 µA | 0 of 42 | 23.6° at ss, 85 °C, 1.8 V |
| charge B at 2 µA | 0 of 42 | 23.8° at ss, 85 °C, 1.8 V |
| charge C at 2 µA | 0 of 42 | 25.5° at ss, 85 °C, 1.8 V |
| discharge A at 10 µA sunk | 0 of 42 | 9.4° at fs, 85 °C, 1.6 V (12.2° at tt, 27 °C, 1.6 V) |
| discharge B at 10 µA sunk | 0 of 42 | 14.3° at ff, 85 °C, 1.6 V |
| discharge C at 10 µA sunk | 0 of 42 | 13.5° at ff, 85 °C, 1.6 V |
| servo phase margin | 42 of 42 | 54.0° at tt, −40 °C, res low, 1.6 V |
| servo peaking | 32 of 42 | 1.875 dB at tt, −40 °C, res low, 1.8 V |
| settled cycle at 0 µA and 0.2 µA | 42 of 42 each | 0.0001 mV |

The charge loops hold 45° at 20 µA at every point. At 2 µA they keep 24° to 32°, which the sizing does not promise, because 2 µA lies below its I_nl of 15 µA, where the loop counts as nonlinear and the ripple row judges it (`doc/fcoc3/light-load.md`). The discharge loops keep 9° to 24°, which the light-load design accepted for the fewest gate_p capacitor fingers that settle under 1.2 V after 10 µA is pushed in. The servo's closed loop peaks by up to 1.875 dB with the regulator at 2 µA, where the sign-off's servo bench, with fixed capacitors in place of the comparators on the taps, reads 0.72 dB at most. At tt, −40 °C, res low, 1.8 V the peaking is 0.37 dB at no load, 1.89 dB at 2 µA and 0.12 dB at 20 µA, so it follows block A's lightly damped charge loop at 2 µA (N33 of `doc/design_review.rst`). These misses keep `proof:loops` in `signoff/pending`, and the proof prints them as open. The settled-cycle rows read zero at every point, and no test yet shows that they can fail.

## Power-up

VDD ramps from 0 to 1.6 V over 100 ms with every node at zero and VOUT unloaded, and the run goes on to 110 ms with time steps of at most 0.1 ms. At 110 ms VOUT must lie in the window of 0.90 V to 1.10 V and the ladder current must be at least a tenth of the least current that the sizing predicts (18.4 nA), or the bias is dead. `t_window_ms` is the last entry of VOUT into the window.

| Process (run P1) | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| tt | 80.76 ms, 0.9709 V | 76.06 ms, 0.9740 V | 71.08 ms, 0.9767 V |
| ss | 81.44 ms, 0.9706 V | 76.92 ms, 0.9737 V | 71.58 ms, 0.9763 V |
| ff | 80.22 ms, 0.9713 V | 75.38 ms, 0.9744 V | 70.89 ms, 0.9769 V |
| sf | 83.68 ms, 0.9710 V | 77.24 ms, 0.9739 V | 72.13 ms, 0.9765 V |
| fs | 82.81 ms, 0.9709 V | 77.78 ms, 0.9741 V | 72.64 ms, 0.9768 V |

Every point ends live with the ladder at 0.250 µA. The slowest is sf, −40 °C, which enters the window at 83.7 ms, when VDD has reached 1.34 V. The ladder current is the same at every temperature, because ngspice leaves the xhigh_po temperature coefficient out.

## Run time

The proof took 85 s in run P1 (52 s for thresholds and quiescent current, 28 s for the loops, 4 s for the power-up) and 197 s in run P2 (86 s, 98 s and 13 s).

## Not run

The plan also runs the threshold and quiescent comparisons on the extracted regulator at tt and compares the Verilog-A model's load curve with the transistor level. `fcoc3_core` and `fcoc3` are not laid out yet and the Verilog-A model is not written (`layout:fcoc3_core`, `layout:fcoc3` and `handover:veriloga` in `signoff/pending`), so neither is run.
