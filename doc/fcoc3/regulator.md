# FCOC3 on the schematic

`fcoc3_core` wires the ladder, the servo, the bias, the start-up and the three blocks, and `fcoc3` adds the output capacitor. Each block's comparators sit on the taps that `ladder.wiring` of `design.json` names (block A on low_a and high_a, B on low_b and high_b, C on low_c and high_c), and each takes its reference from its own copy in the bias cell. The output capacitor is 24 units of sky130_fd_pr__cap_mim_m3_1 of 25 × 25 µm, 30.36 pF by the kit's model, each written as its own instance with its top plate on VOUT. Neither cell holds an ideal element, and neither is laid out yet, so every figure on this page comes from the schematic.

| Cell | Ports | Contents |
|---|---|---|
| `fcoc3_core` | VDD, VSS, VSET, VOUT | `fcoc3_ladder`, `fcoc3_servo`, `fcoc3_bias`, `fcoc3_startup`, `fcoc3_block_a` to `_c` |
| `fcoc3` | VDD, VSS, VSET, VOUT | `fcoc3_core` and the output capacitor from VOUT to VSS |

| Run | What was run |
|---|---|
| F2 | `python -m fcoc.sim.first_look build/fcoc3/design.json`, the schematic of `fcoc3` at tt, 27 °C, 1.6 V with VOUT forced from 0.85 V to 1.15 V over 3 ms after a 100 µs power-up |
| W1 | `signoff sim signoff/fcoc3.toml dc --schematic --samples 30` and `signoff sim signoff/fcoc3.toml tri --schematic`, the 42 points of `signoff/fcoc3.toml` and 30 mismatch samples at tt at each of the 6 temperatures and supplies (180 runs) |
| W2 | `signoff run signoff/fcoc3.toml`, benches dc and tri on the regulator's schematic at the same points and samples, with the servo compensated through its current buffer (`doc/fcoc3/servo.md`) |

## First look at the thresholds and the quiescent current

The threshold of a section is the VOUT at which its comparator output crosses VDD/2 while VOUT rises slowly, and the supply current is read where the forced VOUT passes 1.0 V, inside block A's dead band, with both of block A's output devices off. `fcoc proof` will hold these comparisons at every corner. Run F2 gives, beside the predictions of `report.json` at the same point:

| Figure | Predicted | Schematic | Difference |
|---|---|---|---|
| V_low,A | 0.9801 V | 0.9816 V | +1.5 mV |
| V_high,A | 1.0166 V | 1.0174 V | +0.8 mV |
| V_low,B | 0.9502 V | 0.9525 V | +2.3 mV |
| V_high,B | 1.0465 V | 1.0471 V | +0.5 mV |
| V_low,C | 0.9207 V | 0.9230 V | +2.4 mV |
| V_high,C | 1.0766 V | 1.0771 V | +0.5 mV |
| quiescent current | 2.565 µA | 2.524 µA | −1.6 % |

Every threshold lies within 2.4 mV of its prediction and the supply current within 1.6 %, against the specification's 20 mV and 25 %, so the sizing is not changed. The servo holds the taps within 0.03 mV of their ratios, so the differences are the comparators' own: the model puts the charge comparators' systematic offset about 2 mV low. `tests/test_first_look.py` runs the same comparison on a fresh sizing.

## Benches

`benches/dc.sp` powers the regulator up from VDD = 0 with every node at zero over a 100 µs ramp, never from an operating point, because ngspice would solve a bias loop that can rest at zero current into its live state. VOUT and the VDD current are read on a flat at no load from 200 µs to 250 µs, and VOUT again on a flat at 20 µA from 300 µs to 350 µs after a 20 µs ramp of the load. A flat whose VOUT moves by more than 0.1 mV or whose supply current moves by more than 1 % over its last 50 µs prints none of its figures, and a run whose ladder top stays below a tenth of its 1.08 V or whose servo tap lies more than 50 mV from VSET prints nothing.

`benches/tri.sp` powers up in the same way, steps the load to 20 µA and then runs one period of the 1 kHz triangle from 20 µA down to 0 and back, with time steps of at most 0.2 µs. The plan lets this bench start from an operating point, but an operating point of the whole regulator found false solutions (the servo tap at −3.2 kV at tt_res_high, 27 °C, 1.8 V) and needed gmin stepping at every point at −40 °C, so the bench starts from the power-up too. Where an operating point was valid, its ripple agreed with the power-up start within 0.002 mV. Steps of 1 µs read the ripple 4 % to 5 % low, because the dip after the load turns up from zero lasts only a few microseconds.

Both benches integrate with gear at reltol = 1e-4 and trtol = 1. Without trtol = 1 the power-up jumped to a false solution as VDD passed 1.17 V in 2 of 600 mismatch samples at tt (the servo tap at +264 V and −1076 V), and with it none was seen in 1,500 samples, the 42 points and 60 samples of the triangle.

## Results

Run W2 meets the window, quiescent and ripple rows at every point and sample. The rows stay in `signoff/pending` until `fcoc3_core` and `fcoc3` are laid out (step 4), because the sign-off signs a row off only on extracted cells. Run W1, with the former servo, gave the figures in the last column.

| Row | Worst (run W2) | Where | Range | Worst (run W1) |
|---|---|---|---|---|
| vout_noload (0.90 V to 1.10 V) | 0.9707 V | ss, −40 °C, 1.6 V | 0.9707 V to 0.9799 V | 0.9707 V |
| vout_fullload | 0.9665 V | ss, −40 °C, 1.6 V | 0.9665 V to 0.9775 V | 0.9665 V |
| vout_noload_mc | 0.9664 V | tt, −40 °C, 1.6 V, sample 20 | 0.9664 V to 0.9874 V | 0.9619 V |
| vout_fullload_mc | 0.9638 V | tt, −40 °C, 1.6 V, sample 20 | 0.9638 V to 0.9848 V | 0.9593 V |
| quiescent (4.0 µA) | 3.419 µA | tt_res_low, 85 °C, 1.8 V | 2.335 µA to 3.419 µA | 3.052 µA |
| quiescent_mc | 3.075 µA | tt, 85 °C, 1.8 V, sample 5 | 2.567 µA to 3.075 µA | 2.804 µA |
| ripple (20 mV) | 7.47 mV | tt_res_high, 85 °C, 1.6 V | 3.58 mV to 7.47 mV | 7.46 mV |

The servo's six-unit tail raises the supply current by about 0.37 µA at the worst point. The least VOUT over the samples rose by about 4.5 mV at both loads, and the cause was not studied.

The stretch row of 3.5 mV of ripple is missed at every point. The ripple meets the 10 mV design target everywhere on the schematic. Over mismatch VOUT spreads with a σ of about 3.4 mV at each point and the supply current with a σ of 0.07 µA to 0.09 µA. At no load VOUT rests a few millivolts below V_low,A (0.974 V at tt, 27 °C, 1.6 V against 0.9816 V), because each block's clamp on `gate_p` draws its bias from VOUT, so charge A regulates even with no load.

The quiescent current at tt_res_low, 85 °C and 1.8 V lies below the predicted 3.87 µA because ngspice drops the ladder's temperature coefficients (N18 of `doc/design_review.rst`), so the bench's ladder current does not rise with temperature. The prediction with them stays within the 4 µA row.

The dc bench takes 0.9 s of one core a run, about half of it loading the models, and the triangle 3.6 s.

## Start-up fault

`tests/faults/no_startup.patch` removes the start-up from the core template. `tests/test_regulator.py` applies it to a copy of the package, writes the copy's netlists and runs the dc bench at ss, −40 °C and 1.6 V, where a dead regulator must print no figure. With the former servo the copy started anyway, because DRV started at VSS and Mdrv conducted from the first instant, and the case stood as a listed miss. DRV now carries about 1.2 pF to VDD and rises with the supply, so without its start-up the regulator stays dead and the bench prints nothing, and the test passes (`doc/fcoc3/servo.md`).
