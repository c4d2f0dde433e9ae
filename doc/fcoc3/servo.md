# FCOC3 servo, bias and start-up

The servo holds the ladder's ratio-1 tap at VSET, so every threshold is a fixed ratio of VSET. An nMOS-input OTA compares the tap with VSET and drives DRV, the gate of the pMOS driver Mdrv, which feeds the top of the ladder from VDD. The servo is compensated through a current buffer. A common-gate nfet stands on each drain of the input pair, and the compensation capacitor runs from the ladder top (TOP) into the source of the VSET-side buffer, a node that does not follow VDD. DRV therefore sees capacitance to VDD and to its own loads only, and it follows a supply step, which the former Miller capacitor across Mdrv prevented (N16 of `doc/design_review.rst`). The bias cell copies Mdrv's current into each block's reference (IBN) and into the servo's own tail, so every current of the regulator follows VSET over the ladder resistance. The start-up pulls DRV down whenever the loop rests in its dead state. The sizes come from `fcoc size specs/fcoc3.toml` (`fcoc/sizing/servo.py`), and every figure below names the run that made it.

| Run | What was run |
|---|---|
| S3 | `fcoc tables` then `fcoc size specs/fcoc3.toml`, 25 December 2026, with the servo compensated through the buffer |
| V2 | `signoff run signoff/fcoc3.toml` on commit 1847851 (as in CI), bench `servo` at the 42 points of `signoff/fcoc3.toml` and 30 mismatch samples at tt, 27 °C, 1.6 V, with the extracted servo, bias and start-up and the ladder's netlist |
| V3 | `signoff sim signoff/fcoc3.toml servo --schematic`, the same points and samples on the schematic of the four cells |
| X1 | `signoff sim signoff/fcoc3.toml servo` on the extracted cells of earlier sizings on the way to S3, each named where its figure is given |
| W3 | `benches/supply.sp` on the schematic of `fcoc3` in the same `signoff run` (`doc/fcoc3/regulator.md`) |
| U1 | the former servo with its Miller capacitor, VDD stepped by 0.2 V in 1 µs on the schematic of the four cells at tt, 27 °C, with the bench's tap loads (deck kept outside the repository) |

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `fcoc3_servo` | VDD VSS VSET TAP TOP DRV NBIAS | input pair XS1 (tap) and XS2 (VSET), tail XS5, the tap's gate capacitor XS14, buffer XS8 and XS9 with their gate diode XS10 and its copy XS11, mirror load XS3 and XS4, the mirror's gate capacitor XS12, Mdrv XS6, DRV's gate capacitor XS13, compensation capacitor XS7 |
| `fcoc3_bias` | VDD VSS DRV IBN_A IBN_B IBN_C NBIAS | one copy of Mdrv for each block, one for the servo's tail with its nfet diode on NBIAS |
| `fcoc3_startup` | VDD VSS DRV TOP | pull-down XU1 on DRV, its gate `su` pulled up through XU2 and the switch XU3, released by XU4; the sense copy XU5 and its reset XU6 |

TOP is the ladder's highest tap (high_c), and TAP its servo tap. The tap drives the input on the mirror's diode side, so a tap above VSET lifts DRV and turns Mdrv down.

| Device | Size (run S3) | Rule |
|---|---|---|
| input pair | nfet, L = 4 µm, 2 fingers of 2 µm each | a long pair sits lower under VSET and leaves the buffer room above it |
| tail | nfet, L = 2 µm, 6 fingers | six reference units, 373 nA at nominal, from the tap's movement in a supply step |
| tap's gate capacitor | nfet, L = 2 µm, 3 fingers, gate on TAP | about 0.1 pF, against the comparators' kicks on the tap (N31) |
| buffer | nfet, L = 1 µm, 10 fingers each | the fewest fingers that keep the pair and the buffer at 4 VT at 1.6 V |
| buffer gate diode | nfet, L = 4 µm, 1 finger, its source on the tail node | stated; with the buffer's density it sets the pair's Vds |
| its copy | pfet, L = 2 µm, 18 fingers | three driver fingers a tail unit, 141 nA at nominal, which the tail carries |
| mirror load | pfet, L = 1 µm, 9 fingers each | 3σ of offset within half of the servo's 10 mV share; its diode rests above DRV |
| mirror's gate capacitor | nfet, L = 2 µm, 3 fingers, gate on the mirror's diode | three quarters of DRV's capacitance to nets that stay still |
| Mdrv | pfet, L = 2 µm, 32 fingers | stated |
| DRV's gate capacitor | pfet, L = 4 µm, 8 fingers, to VDD | stated, from the extracted peaking |
| compensation capacitor | sky130_fd_pr__cap_mim_m3_1, 42 × 42 µm, 3.55 pF | least side that holds 0.5 dB of peaking and 55° of margin at every point |
| each copy | pfet, L = 2 µm, 8 fingers | a quarter of Mdrv |
| servo tail diode | nfet, L = 2 µm, 1 finger | one reference unit |
| start-up | one finger each: XU1, XU4 and XU6 nfet L = 1 µm; XU2 pfet L = 0.5 µm; XU3 pfet L = 1 µm; XU5 pfet L = 2 µm | dead-state pull and running draw, below |

The buffer's gate `vcn` is a diode whose source sits on the pair's tail node, so the pair's drains rest above the tail by kT/q times the logarithm of the diode's current density over the buffer's, and that voltage tracks the tail node over corners. The diode's current enters the tail node and leaves the pair with less, but it splits evenly and adds no offset. Both drains of the pair rest at one voltage, so the mirror's two drains are the only difference the offset sees.

Every netlist that `fcoc netlist` writes carries each device's drain and source areas and perimeters as the layout draws them (`fcoc.layout.primitives.junctions`), so the schematic sees the junctions that extraction adds (DR21).

## Supply step

A supply step reaches the thresholds through the servo in two ways. DRV must follow VDD to keep Mdrv's current, and every capacitance from DRV to a net that does not follow VDD (the buffer's drain, gate overlaps, the start-up and the wiring) draws its share of the ramp's current, which the pair supplies only when the tap moves. Mdrv's drain junction and its gate overlap also push current straight into TOP. The tap therefore moves by about that capacitance times the slew over the pair's gm. On the extracted cells the DRV wiring adds 76.5 fF of such capacitance (45.4 fF in the servo, 27.5 fF in the bias and 3.6 fF in the start-up, run V2), and with a tail of five units and neither gate capacitor the tap moved by up to 13.1 mV at tt_res_high, 85 °C (run X1, five units, 34 µm capacitor).

Four choices hold the movement and the regulator around it. The tail carries six reference units. The mirror's gate capacitor XS12 draws the ramp's current through the diode XS3, and XS4 hands the same current to DRV. It matches three quarters of DRV's still capacitance, because the mirror passes its current on only after its own pole, and a full match overshot to 8.3 mV at tt_res_high, 85 °C (run X1, two fingers at L = 4 µm) where three quarters gave 5.8 mV (run X1, before the tap's capacitor). DRV's gate capacitor to VDD damps the inner loop from TOP through the compensation capacitor and the buffer back to DRV, which peaked by up to 1.6 dB near 0.8 MHz at 85 °C without it (run X1). It adds 0.3 mV to 0.6 mV to the tap step on the schematic, and more of it costs loop margin. A gate capacitor of about 0.1 pF on the servo's tap input keeps the comparators' kicks through the ladder off the pair, which rectified them into an offset and held the regulator in a limit cycle with current pushed into VOUT (N31).

On the regulator's schematic one step from 1.6 V to 1.8 V in 1 µs moves VOUT as follows (run W3). With the former servo the same step moved VOUT by 145 mV to 208 mV at the 42 points of the sign-off (the plan's design review, in its review of the servo's current-buffer compensation), and in run U1 it lifted the V_low,A tap from 0.980 V to 1.128 V.

| Point | VOUT change, no load | VOUT change, 20 µA |
|---|---|---|
| tt, 27 °C | 7.92 mV | 12.68 mV |
| tt_res_high, 85 °C | 7.23 mV | 15.49 mV |
| sf, −40 °C | 5.77 mV | 12.23 mV |
| ff, 85 °C | 8.14 mV | 13.92 mV |

The line row allows 40 mV of VOUT and its stretch row 29 mV, and both hold at every point (15.49 mV at most).

## Predictions

The sizing runs each look-up at the 15 tables, the three resistor corners and both supplies (90 points). The loop figures come from a small-signal network of the servo, the bias copies and their diodes, the start-up's devices on DRV and the ladder (`fcoc/sizing/network.py`). Each transistor carries gm, gds, gmb, its gate capacitances from the tables and its junctions at the drawn areas, with the zero-bias coefficients of the kit's model cards (`fcoc.kit.JUNCTION`). The ladder is one resistor a section, with the comparator inputs of `design.json` on its taps. DRV carries 75.5 fF of wiring, read from the extraction of an earlier sizing (run X1). The network gives the closed-loop gain from VSET to the servo tap, the loop gain broken at the servo's tap input and, by backward Euler over 30 µs, the V_low,A tap's movement while VDD rises by 0.2 V in 1 µs.

| Figure | Predicted (run S3) | Where |
|---|---|---|
| ladder current | 0.184 µA to 0.338 µA, 0.251 µA nominal | high resistance and −40 °C to low resistance and 85 °C |
| each reference | 46.4 nA to 85.4 nA, 63.5 nA nominal | same |
| servo tail | 263 nA to 512 nA, 373 nA nominal | same |
| systematic tap error | within 0.1 mV | every point |
| offset, 1σ | 1.63 mV | from the matching coefficients of the block comparators |
| least headroom | 126.3 mV, 123.4 mV needed | input pair, fs, 85 °C, high resistance, 1.6 V |
| greatest closed-loop peaking | 0.20 dB | sf, −40 °C, high resistance, 1.6 V |
| least phase margin | 55.2° at 106 kHz | sf, −40 °C, high resistance, 1.6 V |
| largest tap step | +8.58 mV | sf, −40 °C, high resistance, 1.6 V |
| least dead-state pull ratio | 4.9e6 | `su`, sf, 85 °C, 1.6 V |
| greatest running draw of the start-up | 5.2 pA, against 1.84 nA | sf, 85 °C, high resistance, 1.8 V |

Against the servo bench at tt, 27 °C, 1.6 V on the schematic, the model gives 57.6° of margin where the ac run gives 57.6°, and a tap step of −2.88 mV where the bench gives −4.10 mV, both of the same sign (`tests/test_servo.py`). The step's model reads from about 30 % low there to about 50 % high at sf, −40 °C, so the sizing holds the row's 10 mV and the bench's stretch row holds the 7 mV aim. The peaking model does not show the inner loop's resonance near 0.8 MHz that the extracted cells showed without XS13, so DRV's gate capacitor is a stated size and the bench's peaking row is the check.

Every copy follows the ladder current, which the sizing predicts from the xhigh_po model with its head resistance, length offset and temperature coefficients. ngspice drops tc1 and tc2 of sky130_fd_pr__res_xhigh_po because its resistance is an expression, so the bench's ladder current does not move with temperature. The benches therefore check the ladder, reference and tail currents against the predicted range over the resistor corners, and the temperature spread stands on the sizing alone.

## Start-up

In the dead state Mdrv is off with DRV near VDD, and the ladder holds TOP at VSS. XU6, with its gate on DRV and its source on TOP, then holds `sense` low, XU3 passes, `su` rises through XU2 and XU3, and XU1 pulls DRV down. Once Mdrv conducts, TOP rises and turns XU6 off, the sense copy XU5 lifts `sense` to VDD, XU3 opens and XU4 holds `su` at VSS. In operation XU6 sees DRV less TOP, at most a few tens of millivolts with its source 1.08 V above its body, so the path draws leakage alone. Each dead-state pull is checked against the leakage that opposes it: XU1 against the mirror's output device on DRV, XU6 against XU5, and the weaker of XU2 and XU3 against XU4. The least ratio is 4.9e6 at sf, 85 °C, far above the rule's 10. An operating point of the start-up with DRV held at 0.8 V gives XU1's pull within 5 % of the prediction (`tests/test_servo_sizing.py`).

DRV now carries about 1.2 pF to VDD (the sizing's network at tt, 27 °C), so in a ramp from VDD = 0 it rises with VDD, Mdrv stays off and the loop reaches the dead state. Without the start-up the 100 µs ramp ends dead as well as the dead-state start (`tests/test_servo.py`), and the regulator's dc bench prints nothing (`tests/test_regulator.py`). The bench still starts once from the dead state itself, with VDD and DRV at the supply and every other node at zero, and once at full supply with DRV at VSS and the ladder top at VDD, the state that a driver turned fully on before the bias settles leaves, from which the servo must pull out by itself.

## Bench

`benches/servo.sp` holds the four cells with a bench capacitor on each tap (the tap loads of `design.json`), each reference into an nfet diode like a block's, meters on the ladder top and the servo's VSS, and a 0 V source with an ac input between the ladder's servo tap and the servo's TAP input. The figures are:

| Figure | Run | Row | Limit |
|---|---|---|---|
| tap_error_mv | end of a 100 µs ramp from zero | servo_tap_error | within ±10 mV, the servo's share of the window error |
| tap_error_slow_mv | end of a 100 ms ramp from zero | servo_tap_error_slow | same |
| ladder_ua | end of the 100 µs ramp | servo_ladder | predicted range widened by 10 % |
| ibn_a_na, ibn_b_na, ibn_c_na | same | servo_reference_a to _c | same |
| servo_tail_na | same | servo_tail | same |
| settle_fast_us | 100 µs ramp, until the tap stays within 1 mV of its end | servo_start_fast | at most 200 µs |
| settle_slow_ms | 100 ms ramp, same | servo_start_slow | at most 110 ms |
| settle_dead_us | start from the dead state | servo_start_dead | at most 100 µs |
| settle_lifted_us | start with DRV at VSS and the ladder top at VDD | servo_start_lifted | at most 100 µs |
| pm_deg | op from the end of the 100 µs ramp and ac loop gain | servo_phase_margin | at least 45° |
| peaking_db | ac from VSET to the tap, the loop closed, its peak above its value at 1 kHz | servo_peaking | at most 1 dB |
| tap_step_mv | transient from the op, VDD to the other end of its range in 1 µs and back 35 µs later, the largest move of the V_low,A tap from its value before the step | servo_tap_step, servo_tap_step_aim | at most 10 mV, and 7 mV as a stretch row |

A run that ends with the ladder current below a tenth of its least prediction, the tap off the rails or still moving prints no figure of that run, and the ac and step figures are printed only when the operating point's ladder current lies within 1 % of the ramp's. The closed loop must give 0 dB within 0.1 dB at 1 kHz. The step prints nothing when the tap moves by more than 0.1 mV over the 5 µs before the step or when VDD stands more than 1 mV off the other end of its range before the step back. The 100 ms ramp takes steps of at most 0.5 ms, because with the default 2.4 ms, and with 1 ms, it ended on one of the xhigh_po model's false solutions at fs, −40 °C, 1.6 V (the tap at −42.6 V, N22).

## Results

Run V2 meets every servo row at all 42 points. The rows stay in `signoff/pending` until the ladder is drawn (step 4), because the sign-off signs a row off only on extracted cells.

| Row | Worst (run V2) | Where | 42 points | Schematic (run V3) |
|---|---|---|---|---|
| servo_tap_error | −0.074 mV | fs, 85 °C, 1.6 V | −0.074 mV to −0.034 mV | −0.074 mV to −0.034 mV |
| servo_ladder | 0.217 µA | tt_res_high, 27 °C, 1.6 V | 0.217 µA to 0.294 µA | same |
| servo_reference_a to _c | 54.9 nA | tt_res_high, 27 °C, 1.8 V | 54.9 nA to 74.4 nA | same |
| servo_tail | 313.8 nA | tt_res_high, −40 °C, 1.8 V | 313.8 nA to 443.1 nA | same |
| servo_phase_margin | 54.5° | tt_res_low, −40 °C, 1.6 V | 54.5° to 59.7° | 55.1° to 60.4° |
| servo_peaking | 0.72 dB | tt_res_low, −40 °C, 1.6 V | 0.01 dB to 0.72 dB | 0 dB to 0.46 dB |
| servo_tap_step | 5.48 mV | tt_res_high, 85 °C, 1.6 V | 3.70 mV to 5.48 mV | 3.20 mV to 4.90 mV |
| servo_start_fast | 97.3 µs | sf, −40 °C, 1.6 V | 72.3 µs to 97.3 µs | 72.1 µs to 97.2 µs |
| servo_start_slow | 91.8 ms | sf, −40 °C, 1.6 V | 65.9 ms to 91.8 ms | 65.9 ms to 91.8 ms |
| servo_start_dead | 10.5 µs | sf, −40 °C, 1.6 V | 6.0 µs to 10.5 µs | 4.5 µs to 9.3 µs |
| servo_start_lifted | 15.7 µs | tt_res_high, −40 °C, 1.6 V | 8.6 µs to 15.7 µs | 8.0 µs to 14.6 µs |

Over the 30 mismatch samples at tt, 27 °C and 1.6 V the extracted cells give a tap error from −4.69 mV to 2.81 mV with a σ of 1.92 mV (the stretch row servo_tap_error_mc; the σ from `signoff sim` on the same cells), and the schematic −5.19 mV to 4.13 mV with a σ of 2.30 mV, against the predicted 1.63 mV. The tap error's 3σ with its systematic part stays within the 10 mV share, but not within the 5 mV that the sizing keeps for the random part (N17).
