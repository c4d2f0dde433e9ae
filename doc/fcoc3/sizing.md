# FCOC3 sizing

`fcoc size specs/fcoc3.toml` reads the specification and the device tables and writes two files. `build/fcoc3/design.json` is the record of sizes: the devices of the three blocks and of the servo, bias and start-up, VSET, and the ladder with the gate capacitance on each tap. `build/fcoc3/report.json` holds the predictions: the margins, the loops, the headroom of every stage, the predicted thresholds and quiescent current at every corner, the servo, bias and start-up predictions and the quarter-width prediction. `fcoc netlist` and `fcoc layout` build the cells from the record, and `fcoc layout` writes the predicted core area from the drawn cells into `build/fcoc3/area.json`. Every figure on this page comes from `fcoc size` on tables built by `fcoc tables` on this machine (run S below), except where a bench is named.

| Run | What was run |
|---|---|
| S | `fcoc tables` then `fcoc size specs/fcoc3.toml`, 25 December 2026 |
| B | `signoff run signoff/fcoc3.toml --only drc,lvs,pex,spec`, block A on the extracted netlist, benches `block` and `block_transient`, 42 points (5 process corners and 2 resistor corners, 3 temperatures, 2 supplies), run E1 of `doc/fcoc3/light-load.md` |

## Thresholds and ladder

The thresholds are the specification's ratios of VSET (0.98, 0.95, 0.92 below and 1.02, 1.05, 1.08 above). The ladder is sized from the ratios sorted by voltage, with the servo tap at ratio 1, and each tap carries the name of the section that reads it (low_a to high_c), so the order of the specification never reaches a resistor length. The wiring of each section to its tap comes with the core. It draws 0.25 µA at VSET = 1.0 V, so 4 MΩ lie between the servo tap and VSS. Each section is one or more bars of sky130_fd_pr__res_xhigh_po at W = 0.35 µm, with the kit model's head resistance (188.2 Ω·µm over the effective width plus 1.41 µm) and its 0.0592 µm length offset, and bar lengths on the 5 nm grid.

| Section | Bars | Bar length (µm) | Resistance |
|---|---|---|---|
| VSS to V_low,C | 13 | 38.405 | 3.680 MΩ |
| V_low,C to V_low,B, V_low,B to V_low,A | 1 | 16.300 | 120.02 kΩ |
| V_low,A to servo, servo to V_high,A | 1 | 10.875 | 80.00 kΩ |
| V_high,A to V_high,B, V_high,B to V_high,C | 1 | 16.300 | 120.02 kΩ |

Every tap lies within 0.01 mV of its ratio by the model equations. The kit's resistor corners move the sheet by 15 % and the heads by 12.5 %, and the body has a temperature coefficient of −2.5e-3 /K. Both leave the ratios within 0.05 mV but move the ladder current, and every bias current with it, from 0.18 µA (high resistance, −40 °C) to 0.34 µA (low resistance, 85 °C). Each block's reference is a quarter of the ladder current, 62.5 nA at nominal.

The predicted threshold of a section is its tap voltage plus the systematic offset of its comparator, taken from the tables at every process corner, temperature, resistor corner and supply.

| Threshold | Lowest | Corner | Highest | Corner |
|---|---|---|---|---|
| V_low,A | 0.9776 V | sf, −40 °C, low res, 1.6 V | 0.9837 V | fs, 85 °C, high res, 1.8 V |
| V_high,A | 1.0141 V | sf, 85 °C, high res, 1.8 V | 1.0178 V | fs, −40 °C, low res, 1.6 V |

The charge offset is the swing from the diode voltage to VDD/2 divided by the gain of the five-transistor stage. The discharge trip is found directly from the tables as the VOUT at which the pfet copy of one side equals the nfet copy of the other with the output at VDD/2, with every mirror's copy error from its drain voltage. Run B measures block A's trip points from 0.9774 V to 0.9838 V and from 1.0147 V to 1.0182 V over its 42 points.

## Blocks

Mn is drawn in 7 µm fingers and every other device in 2 µm fingers, because the nfet_01v8 model bin at 7 µm gives 2 to 3 times the current density at ss and fs, −40 °C, while pfet_01v8 gains nothing from wider bins. The sizing refuses a device whose finger width has no tables.

| Quantity | Block A | Block B | Block C | Rule |
|---|---|---|---|---|
| Mn width | 826 µm (118 × 7 µm) | 315 µm | 133 µm | 20 µA × 1.25 at its own V_low less 10 mV, gate 50 mV below 1.6 V, least current of the 15 tables at 7 µm |
| Corner of Mn's least current | fs, −40 °C | fs, −40 °C | fs, −40 °C | found by the scan |
| Mp width | 12 µm | 8 µm | 6 µm | 10 µA × 1.5 at its own V_high plus 10 mV, gate at 0.1 V, least of the 15 tables (sf, −40 °C) |
| Cgd of Mn | 0.211 pF | 0.080 pF | 0.034 pF | largest of the 15 tables |
| Cgd current at 0.2 V/µs | 42 nA | 16 nA | 7 nA | at most one third of the charge tail |
| Charge tail, least | 549 nA (12 units) | 92 nA (2 units) | 46 nA (1 unit) | block A from gm/C_gate, B and C from the Cgd rule |
| Capacitor on gate_n (L = 4 µm) | 13 fingers | 3 fingers | 2 fingers | 45° of charge-loop margin from I_nl = 15 µA to 20 µA |
| gm/C_gate, least | 3.42e6 /s | 1.99e6 /s | 2.00e6 /s | at least 3.3e6 /s for block A |
| Least charge-loop margin | 46.5° | 49.4° | 53.0° | ss, 85 °C, low resistance, 1.8 V, 15 µA for all three |
| Capacitor on gate_p (L = 4 µm) | 3 fingers | 3 fingers | 3 fingers | block bench, runs D2 to D4 of `doc/fcoc3/light-load.md` |
| Adaptive tail (L = 8 µm) | 3 fingers, gain 1.3 | 1 finger, gain 0.43 | 1 finger, gain 0.43 | gain from run D1 of `doc/fcoc3/light-load.md` |
| Clamp diode XR1 (L = 1 µm) | 4 fingers | 3 fingers | 3 fingers | at the clamp bias of 1, 0.5 and 0.5 units |
| gate_p at rest | 1.125 V to 1.190 V | 1.144 V to 1.215 V | 1.144 V to 1.215 V | between V_low,A and V_low,A + 0.25 V |
| Mp at rest, most | 5.6 nA | 2.8 nA | 2.1 nA | at most a tenth of the block's clamp bias |
| Least input-pair Vds | 272 mV | 248 mV | 288 mV | 4 VT = 80 mV at −40 °C; sf, −40 °C, low resistance |
| Least discharge-pair Vds | 242 mV | 217 mV | 192 mV | same corner |

The comparator input pairs are L = 2 µm with two fingers, which keeps 3σ of the difference of block A's two offsets within half of its 40 mV dead band with the assumed matching coefficients of 3.4 mV·µm (nfet_01v8) and 5.9 mV·µm (pfet_01v8). The load pairs are referred to the input by a gm ratio of 0.75, read from an operating point of the hand-sized block at tt and 27 °C, and not recomputed at each corner. The charge loads are pfet_01v8 at L = 0.5 µm and about 18 nA/µm, the discharge loads about 6 nA/µm for the headroom at sf and −40 °C.

## Loops

The charge loop is modelled as the five-transistor stage driving the gate node of Mn, which follows into 30 pF, and the sizing adds fingers to the capacitor on `gate_n` until every corner, resistor corner and supply holds 45° at loads from I_nl = 15 µA to 20 µA. Below I_nl the loop counts as nonlinear and the block bench's ripple figure judges it. The sizing reports the load down to which 45° still holds (15 µA for block A, 12.2 µA for B and 9.8 µA for C). Block A's charge tail is raised until the least gm of its input pair over the largest capacitance on `gate_n` reaches 3.3e6 /s. Runs T1 to T4 of `doc/fcoc3/light-load.md` put 10 mV of ripple near 3.0e6 /s on the schematic, and the rest is kept for extraction and mismatch.

The discharge loop has the same model with Mp. Its margin at 10 µA sunk stays below 45° at every capacitor size that keeps the sink peak under 1.2 V, so the capacitor on `gate_p` is set from the block bench and the model's margin is only reported (least 19.9° for block A at fs, 85 °C). An ac run of the schematic gives 12.4° at tt and 27 °C, where the model gives 24.0°.

## Quiescent current

The prediction sums the block references, tails, clamp biases and discharge outputs at their ratio of the ladder current, the ladder itself, and the servo's tail of six units with the diode branch that feeds it (one unit). The buffer's gate diode draws its current out of the servo's tail, so it adds nothing. The adaptive tail lifts each discharge tail and its outputs by 1 / (1 − gain × share), where the share of the tail on the VOUT side is found from the tables with VOUT resting at V_low,A (0.30 for block A, 0.18 for B and 0.10 for C, greatest at fs, 85 °C). Leakage of the output devices and of the start-up path is not included.

| Resistance | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| nominal | 2.44 µA | 2.88 µA | 3.32 µA |
| high | 2.11 µA | 2.50 µA | 2.92 µA |
| low | 2.90 µA | 3.38 µA | 3.87 µA |

The nominal 2.88 µA lies above the 2.5 µA design target, because block A's charge tail carries 12 units for the ripple target and the servo's tail six units for the supply step (`doc/fcoc3/servo.md`). The highest, 3.87 µA at low resistance and 85 °C, lies within the 4 µA row by 3 % (N29 of `doc/design_review.rst`). With a servo tail of one unit the figures were 2.56 µA and 3.45 µA. Against an operating point of block A's schematic with VOUT forced to 1.0 V, the prediction of the block's supply current lies within 10 % (`tests/test_block_trip.py`).

## Servo, bias and start-up

The servo, the bias copies and the start-up are sized in `fcoc/sizing/servo.py` and described, with their bench, in `doc/fcoc3/servo.md`.

## Quarter-width Mn,A

With Mn,A a quarter as wide (206.5 µm) the worst corner (fs, −40 °C) needs Vgs = 0.616 V for 20 µA, and VOUT settles near 0.934 V, below V_low,B. Block B then carries the load, and the ripple row is predicted to fail, so the planted fault `mn_a_quarter` should be caught once the regulator and its tri bench exist.

## Area

| Part | Area | Source |
|---|---|---|
| `fcoc3_block_a` | 2842 µm² | generated layout |
| `fcoc3_block_b` | 1573 µm² | generated layout |
| `fcoc3_block_c` | 1488 µm² | generated layout |
| `fcoc3_servo` | 5138 µm² | generated layout |
| `fcoc3_bias` | 1164 µm² | generated layout |
| `fcoc3_startup` | 162 µm² | generated layout |
| ladder | 624 µm² | bars at 1 µm pitch with 2 µm for contacts |
| core | 15,589 µm² | sum × 1.2 for placement |

The blocks stack their comparator rows above and below one routing channel, with the Mn array below, so each block is about as wide as its widest row. The servo grew with its 42 µm compensation capacitor and its buffer. The prediction leaves about 22 % of the 20,000 µm² row to the core's wiring and the ladder's layout. The output capacitor of the top cell (24 units of 25 × 25 µm) is not counted, as the area row counts the core alone.
