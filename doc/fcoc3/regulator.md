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
| W2 | `signoff run signoff/fcoc3.toml` on commit 1847851 (as in CI), benches dc and tri on the regulator's schematic at the same points and samples, with the servo compensated through its current buffer (`doc/fcoc3/servo.md`) |
| W3 | the same `signoff run`, benches supply and inject on the regulator's schematic, the 42 points of each row |
| J1 | the regulator's schematic with 10 µA pushed in at 250 µs, at the 42 points of the sink row: with the servo of c530dbe and with the final servo over 150 µs (decks kept outside the repository), and with the buffered servo before its tap capacitor over 50 µs (`signoff sim signoff/fcoc3.toml inject --schematic`) |

## First look at the thresholds and the quiescent current

The threshold of a section is the VOUT at which its comparator output crosses VDD/2 while VOUT rises slowly, and the supply current is read where the forced VOUT passes 1.0 V, inside block A's dead band, with both of block A's output devices off. `fcoc proof` holds these comparisons at every corner and over mismatch (`doc/fcoc3/proof.md`). Run F2 gives, beside the predictions of `report.json` at the same point:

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
| vout_noload_mc | 0.9653 V | tt, −40 °C, 1.6 V, sample 6 | 0.9653 V to 0.9853 V | 0.9619 V |
| vout_fullload_mc | 0.9627 V | tt, −40 °C, 1.6 V, sample 6 | 0.9627 V to 0.9827 V | 0.9593 V |
| quiescent (4.0 µA) | 3.419 µA | tt_res_low, 85 °C, 1.8 V | 2.335 µA to 3.419 µA | 3.052 µA |
| quiescent_mc | 3.139 µA | tt, 85 °C, 1.8 V, sample 5 | 2.466 µA to 3.139 µA | 2.804 µA |
| ripple (20 mV) | 7.48 mV | tt_res_high, 85 °C, 1.6 V | 3.58 mV to 7.48 mV | 7.46 mV |

The servo's six-unit tail raises the supply current by about 0.37 µA at the worst point. The least VOUT over the samples rose by about 3.4 mV at both loads, and the cause was not studied.

The stretch row of 3.5 mV of ripple is missed at every point. The ripple meets the 10 mV design target everywhere on the schematic. Over mismatch VOUT spreads with a σ of about 3.4 mV at each point and the supply current with a σ of 0.07 µA to 0.09 µA. At no load VOUT rests a few millivolts below V_low,A (0.974 V at tt, 27 °C, 1.6 V against 0.9816 V), because each block's clamp on `gate_p` draws its bias from VOUT, so charge A regulates even with no load.

The quiescent current at tt_res_low, 85 °C and 1.8 V lies below the predicted 3.87 µA because ngspice drops the ladder's temperature coefficients (N18 of `doc/design_review.rst`), so the bench's ladder current does not rise with temperature. The prediction with them stays within the 4 µA row.

The dc bench takes 0.9 s of one core a run, about half of it loading the models, and the triangle 3.6 s.

## Supply step and injected current

`benches/supply.sp` powers the regulator up as the dc bench does, brings the load to `{iload}` at 170 µs through a meter and steps VDD from 1.6 V to 1.8 V in 1 µs at 250 µs. `line_dv_mv` is the largest move of VOUT from its value at 250 µs over the next 80 µs, read with time steps of at most 0.1 µs. `benches/inject.sp` powers up with no load and pushes 10 µA into VOUT with a 100 ns edge at 250 µs through a meter, and `vout_sink_v` is the highest VOUT over the next 150 µs. Each prints nothing when the ladder top lies below a tenth of its 1.08 V, the servo tap more than 50 mV from VSET, the load or the pushed current off its setting by more than 1 %, VOUT moving by more than 0.1 mV over the 50 µs before the step, the step short of 0.1 V, or VOUT still moving by more than 1 mV over the window's last 10 µs.

| Row | Worst (run W3) | Where | Range |
|---|---|---|---|
| line (40 mV), no load | 8.52 mV | ff, 27 °C | 5.77 mV to 8.52 mV |
| line, 20 µA | 15.49 mV | tt_res_high, 85 °C | 10.53 mV to 15.49 mV |
| line_stretch (29 mV) | 15.49 mV | tt_res_high, 85 °C | met at every point |
| sink (1.2 V) | 1.161 V | ss, 85 °C, 1.8 V | 1.131 V to 1.161 V |

With the pushed current the comparators' inputs kick the ladder's taps by up to 40 mV within a microsecond. The buffered servo with its six-unit tail rectified the kicks on its own tap into an offset, and the regulator then cycled by 0.1 V to 0.23 V peak to peak at 38 of 42 points (between 0.90 V and 1.11 V at tt, 27 °C, 1.6 V), where the servo of c530dbe settled within 50 µs at every point (run J1). A gate capacitor of about 0.1 pF on the servo's tap input filters the kicks, and with it the regulator settles within 150 µs at every point, though at ten points at 85 °C it still rings after 50 µs (up to 40 mV at fs, 85 °C, 1.6 V, run J1). The limits of the sink row are met by the first peak either way.

## Ladder temperature coefficient

ngspice drops tc1 and tc2 of sky130_fd_pr__res_xhigh_po (N18 of `doc/design_review.rst`), so every bench runs the ladder at its 27 °C resistance, and every current that copies the ladder current stays at its 27 °C value at −40 °C and 85 °C. The sizing applies the coefficients, and its predictions give what the benches leave out (run S3 of `doc/fcoc3/servo.md`; the reference and the servo tail at −40 °C and 85 °C are their nominal predictions scaled with the ladder current):

| Figure, sizing | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| ladder current, nominal resistance | 0.213 µA | 0.251 µA | 0.290 µA |
| ladder current, low resistance | 0.253 µA | 0.296 µA | 0.338 µA |
| each reference, nominal resistance | 53.9 nA | 63.5 nA | 73.4 nA |
| servo tail, nominal resistance | 317 nA | 373 nA | 431 nA |
| quiescent current, nominal resistance | 2.44 µA | 2.88 µA | 3.32 µA |
| quiescent current, low resistance | 2.90 µA | 3.38 µA | 3.87 µA |

The ladder current moves by −15 % at −40 °C and +16 % at 85 °C, and each reference, tail and the quiescent current with it. The benches therefore read the quiescent current at 85 °C about 0.45 µA low and at −40 °C about 0.45 µA high, and each block's tails likewise, so a bench figure that depends on the tails (the ripple, the sink peak) is read at 85 °C with tails about 13 % weaker, and at −40 °C about 18 % stronger, than the kit's resistor would give.

## Start-up fault

`tests/faults/no_startup.patch` removes the start-up from the core template. `tests/test_regulator.py` applies it to a copy of the package, writes the copy's netlists and runs the dc bench at ss, −40 °C and 1.6 V, where a dead regulator must print no figure. With the former servo the copy started anyway, because DRV started at VSS and Mdrv conducted from the first instant, and the case stood as a listed miss. DRV now carries about 1.2 pF to VDD and rises with the supply, so without its start-up the regulator stays dead and the bench prints nothing, and the test passes (`doc/fcoc3/servo.md`).
