# FCOC3 servo, bias and start-up

The servo holds the ladder's ratio-1 tap at VSET, so every threshold is a fixed ratio of VSET. It is a two-stage amplifier. An nMOS-input OTA compares the tap with VSET and drives DRV, the gate of the pMOS driver Mdrv, which feeds the top of the ladder from VDD. A MIM capacitor across Mdrv splits the poles. The bias cell copies Mdrv's current into each block's reference (IBN) and into the servo's own tail, so every current of the regulator follows VSET over the ladder resistance. The start-up pulls DRV down whenever the loop rests in its dead state. The sizes come from `fcoc size specs/fcoc3.toml` (`fcoc/sizing/servo.py`), and every figure below names the run that made it.

| Run | What was run |
|---|---|
| S2 | `fcoc tables` then `fcoc size specs/fcoc3.toml`, 25 December 2026, with the servo, bias and start-up sized |
| V1 | `signoff run signoff/fcoc3.toml --only spec`, bench `servo` at the 42 points of `signoff/fcoc3.toml` and 30 mismatch samples at tt, 27 °C, 1.6 V, with the extracted servo, bias and start-up and the ladder's netlist |
| U1 | supply step of 0.2 V in 1 µs on the schematic of the four cells at tt, 27 °C, with the bench's tap loads (deck kept outside the repository) |

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `fcoc3_servo` | VDD VSS VSET TAP TOP DRV NBIAS | input pair XS1 (tap) and XS2 (VSET), mirror load XS3 and XS4, tail XS5, Mdrv XS6, Miller capacitor XS7 |
| `fcoc3_bias` | VDD VSS DRV IBN_A IBN_B IBN_C NBIAS | one copy of Mdrv for each block, one for the servo's tail with its nfet diode on NBIAS |
| `fcoc3_startup` | VDD VSS DRV TOP | pull-down XU1 on DRV, its gate `su` pulled up through XU2 and the switch XU3, released by XU4; the sense copy XU5 and its reset XU6 |

TOP is the ladder's highest tap (high_c), and TAP its servo tap. The tap drives the input on the mirror's diode side, so a tap above VSET lifts DRV and turns Mdrv down.

| Device | Size | Rule |
|---|---|---|
| input pair | nfet, L = 2 µm, 5 fingers of 2 µm each | 3σ of offset within half of the servo's 10 mV share |
| mirror load | pfet, L = 2 µm, 4 fingers each | same |
| tail | nfet, L = 2 µm, 1 finger | one reference unit, 62.5 nA at nominal |
| Mdrv | pfet, L = 2 µm, 32 fingers | the load's current density, so the mirror balances where DRV rests |
| Miller capacitor | sky130_fd_pr__cap_mim_m3_1, 23 × 23 µm, 1.07 pF | least side that holds 60° at every point |
| each copy | pfet, L = 2 µm, 8 fingers | a quarter of Mdrv |
| servo tail diode | nfet, L = 2 µm, 1 finger | the tail's own geometry |
| start-up | one finger each: XU1, XU4 and XU6 nfet L = 1 µm; XU2 pfet L = 0.5 µm; XU3 pfet L = 1 µm; XU5 pfet L = 2 µm | dead-state pull and running draw, below |

The loads, Mdrv and every copy share L = 2 µm. At that length a copy whose drain sits 0.6 V lower than Mdrv's differs from it by 1 % to 2 % (against 8 % to 10 % at L = 0.5 µm), and the pfet_01v8 still leaves the VSET-side input 133 mV of Vds at sf, −40 °C and 1.6 V, against the 80 mV of 4 VT.

## Predictions

The sizing runs each look-up at the 15 tables, the three resistor corners and both supplies (90 points).

| Figure | Predicted | Where |
|---|---|---|
| ladder current | 0.184 µA to 0.338 µA, 0.251 µA nominal | high resistance and −40 °C to low resistance and 85 °C |
| each reference | 46.4 nA to 85.4 nA, 63.5 nA nominal | same |
| servo tail | 44.5 nA to 86.8 nA, 63.1 nA nominal | same |
| systematic tap error | within 0.1 mV | every point (the look-ups round gate voltages to 0.1 mV) |
| offset, 1σ | 1.66 mV | from the matching coefficients of the block comparators |
| least headroom | 133 mV, 80 mV needed | VSET-side input, sf, −40 °C, low resistance, 1.6 V |
| least phase margin | 60.5° at 116 kHz | fs, −40 °C, nominal resistance, 1.8 V |
| least dead-state pull ratio | 4.9e6 | `su`, sf, 85 °C, 1.6 V |
| greatest running draw of the start-up | 5.2 pA, against 1.84 nA | sf, 85 °C, high resistance, 1.8 V |

The loop model is the OTA into DRV, Mdrv into the ladder top, and the Miller capacitor with Mdrv's Cgd across them. The ladder is one resistor and one capacitor per section, with each tap's comparator input from `design.json` (`ladder.tap_load_ff`) and an estimate of the bars' own capacitance. Before the other taps' inputs were in the model, it gave 66.0° where the bench's ac run gave 60.6° at tt, 27 °C, 1.6 V; with them the two lie within 1.3° (`tests/test_servo.py`), and the capacitor grew from 19 µm to 23 µm a side.

Every copy follows the ladder current, which the sizing predicts from the xhigh_po model with its head resistance, length offset and temperature coefficients. ngspice drops tc1 and tc2 of sky130_fd_pr__res_xhigh_po because its resistance is an expression, so the bench's ladder current does not move with temperature (0.2501 µA at tt from −40 °C to 85 °C). The benches therefore check the ladder, reference and tail currents against the predicted range over the resistor corners, and the temperature spread stands on the sizing alone.

## Start-up

In the dead state Mdrv is off with DRV near VDD, and the ladder holds TOP at VSS. XU6, with its gate on DRV and its source on TOP, then holds `sense` low, XU3 passes, `su` rises through XU2 and XU3, and XU1 pulls DRV down. Once Mdrv conducts, TOP rises and turns XU6 off, the sense copy XU5 lifts `sense` to VDD, XU3 opens and XU4 holds `su` at VSS. In operation XU6 sees DRV less TOP, at most a few tens of millivolts with its source 1.08 V above its body, so the path draws leakage alone. Each dead-state pull is checked against the leakage that opposes it: XU1 against the mirror's output device on DRV, XU6 against XU5, and the weaker of XU2 and XU3 against XU4. The least ratio is 4.9e6 at sf, 85 °C, far above the rule's 10. An operating point of the start-up with DRV held at 0.8 V gives XU1's pull within 0.01 % of the prediction at fs, 85 °C (`tests/test_servo_sizing.py`).

A ramp from VDD = 0 with every node at zero never reaches the dead state, because DRV starts at VSS and Mdrv is on from the first instant. The bench therefore adds a start from the dead state itself, with VDD and DRV at the supply and every other node at zero. With the start-up left out of that run the bias stays dead (`tests/test_servo.py`). A second start at full supply puts DRV at VSS and the ladder top at VDD, the state that a driver turned fully on before the bias settles leaves, with the tap far above VSET, and the servo must pull out of it by itself.

## Bench

`benches/servo.sp` holds the four cells with a bench capacitor on each tap (the tap loads of `design.json`), each reference into an nfet diode like a block's, meters on the ladder top and the servo's VSS, and a 0 V source with `ac 1` between the ladder's servo tap and the servo's TAP input. The figures are:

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

A run that ends with the ladder current below a tenth of its least prediction, the tap off the rails or still moving prints no figure of that run, and the ac figure is printed only when the operating point's ladder current lies within 1 % of the ramp's.

## Results

Run V1 meets every servo row at all 42 points. The rows stay in `signoff/pending` until the ladder is drawn (step 4), because the sign-off signs a row off only on extracted cells.

| Row | Worst | Where | 42 points |
|---|---|---|---|
| servo_tap_error | 0.026 mV | sf, 85 °C, 1.6 V | −0.019 mV to 0.026 mV |
| servo_tap_error_slow | 0.026 mV | sf, 85 °C, 1.6 V | −0.019 mV to 0.026 mV |
| servo_ladder | 0.217 µA | tt_res_high, 27 °C, 1.6 V | 0.217 µA to 0.294 µA |
| servo_reference_a to _c | 54.9 nA | tt_res_high, 27 °C, 1.8 V | 54.9 nA to 74.4 nA |
| servo_tail | 53.1 nA | tt_res_high, −40 °C, 1.8 V | 53.1 nA to 75.1 nA |
| servo_phase_margin | 61.7° | tt_res_low, −40 °C, 1.8 V | 61.7° to 70.0° |
| servo_start_fast | 131.6 µs | tt_res_high, −40 °C, 1.6 V | 102.3 µs to 131.6 µs |
| servo_start_slow | 92.4 ms | sf, −40 °C, 1.6 V | 64.0 ms to 92.4 ms |
| servo_start_dead | 22.5 µs | tt_res_high, 85 °C, 1.8 V | 10.8 µs to 22.5 µs |
| servo_start_lifted | 22.7 µs | tt_res_high, 85 °C, 1.8 V | 10.9 µs to 22.7 µs |

Over the 30 mismatch samples at tt, 27 °C and 1.6 V the tap error spreads from −4.82 mV to 3.53 mV (the stretch row servo_tap_error_mc), the references from 60.4 nA to 66.0 nA and the margin from 62.8° to 69.1°. The 30 samples give a σ of 1.99 mV, 1.2 times the predicted 1.66 mV, and their worst lies 2.4σ from their mean. The schematic gave 4.74 mV of σ before `fcoc netlist` wrote `mult=` beside `m=`: the kit scales each device's mismatch by its `mult`, and `m=` alone left every multi-finger device with one finger's mismatch. The extracted cells draw each finger as its own device and never had the fault.

The slowest start of the 100 µs ramp comes at high resistance and −40 °C, where the tap settles 32 µs after the ramp has ended, and the slow ramp settles as VDD passes 1.2 V to 1.5 V. One run of the bench (four transients, an operating point and an ac sweep) took 1.7 s to 2.2 s of one core at three points on the extracted servo, bias and start-up.

## Supply step

A supply step reaches the thresholds through the Miller capacitor. DRV must follow VDD to keep Mdrv's current, and the capacitor then carries the same step into TOP, which only the ladder (4.3 MΩ) and the servo's 62.5 nA tail can pull back. In run U1, VDD stepping from 1.6 V to 1.8 V in 1 µs lifts the V_low,A tap from 0.980 V to 1.128 V, and the step back lowers it to 0.829 V. The reference currents move by 14 % and 15 % only. The line row of the regulator allows 40 mV of VOUT, and the supply bench of step 3 will judge it. The review table holds this case as N16.
