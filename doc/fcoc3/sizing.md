# FCOC3 sizing

`fcoc size specs/fcoc3.toml` reads the specification and the device tables and writes `build/fcoc3/design.json`. The file holds the devices of the three blocks, the ladder, the margins, the headroom of every stage, the predicted thresholds and quiescent current at every corner, the start-up path, the quarter-width prediction and the predicted core area. `fcoc netlist` and `fcoc layout` build the cells from it. Every figure on this page comes from `fcoc size` on tables built by `fcoc tables` on this machine (run S below), except where a bench is named.

| Run | What was run |
|---|---|
| S | `fcoc tables` then `fcoc size specs/fcoc3.toml`, 24 December 2026 |
| B | `signoff sim signoff/fcoc3.toml block`, block A on the extracted netlist, 42 points (5 process corners and 2 resistor corners, 3 temperatures, 2 supplies) |
| I | block A (schematic from design.json) alone on 30 pF with 10 µA pushed into VOUT as a step, ngspice transient of 200 µs at tt, 27 °C, 1.6 V (`tests/test_block_stability.py`), and the same deck at the 30 process, temperature and supply points |

## Thresholds and ladder

The thresholds are the specification's ratios of VSET (0.98, 0.95, 0.92 below and 1.02, 1.05, 1.08 above). The ladder is sized from the ratios sorted by voltage, with the servo tap at ratio 1, and each tap carries the name of the section that reads it (low_a to high_c), so the order of the specification never reaches a resistor length. The wiring of each section to its tap comes with the core. It draws 0.5 µA at VSET = 1.0 V, so 2 MΩ lie between the servo tap and VSS. Each section is one or more bars of sky130_fd_pr__res_xhigh_po at W = 0.35 µm, with the kit model's head resistance (188.2 Ω·µm over the effective width plus 1.41 µm) and its 0.0592 µm length offset, and bar lengths on the 5 nm grid.

| Section | Bars | Bar length (µm) | Resistance |
|---|---|---|---|
| VSS to V_low,C | 7 | 35.665 | 1.840 MΩ |
| V_low,C to V_low,B, V_low,B to V_low,A | 1 | 8.165 | 60.01 kΩ |
| V_low,A to servo, servo to V_high,A | 1 | 5.450 | 39.99 kΩ |
| V_high,A to V_high,B, V_high,B to V_high,C | 1 | 8.165 | 60.01 kΩ |

Every tap lies within 0.01 mV of its ratio by the model equations. The kit's resistor corners move the sheet by 15 % and the heads by 12.5 %, and the body has a temperature coefficient of −2.5e-3 /K. Both leave the ratios within 0.05 mV but move the ladder current, and every bias current with it, from 0.37 µA (high resistance, −40 °C) to 0.68 µA (low resistance, 85 °C).

The predicted threshold of a section is its tap voltage plus the systematic offset of its comparator, taken from the tables at every process corner, temperature, resistor corner and supply.

| Threshold | Lowest | Corner | Highest | Corner |
|---|---|---|---|---|
| V_low,A | 0.9782 V | sf, −40 °C, low res, 1.6 V | 0.9847 V | fs, 85 °C, high res, 1.8 V |
| V_high,A | 1.0142 V | ff, 85 °C, high res, 1.8 V | 1.0178 V | fs, −40 °C, low res, 1.6 V |

The charge offset is the swing from the diode voltage to VDD/2 divided by the gain of the five-transistor stage. The discharge trip is found directly from the tables as the VOUT at which the pfet copy of one side equals the nfet copy of the other with the output at VDD/2, with every mirror's copy error from its drain voltage. Against run B the charge prediction lies within 0.23 mV and the discharge prediction within 0.36 mV at all 30 process points.

## Blocks

| Quantity | Block A | Block B | Block C | Rule |
|---|---|---|---|---|
| Mn width | 2494 µm | 946 µm | 368 µm | 20 µA × 1.25 at its own V_low less 10 mV, gate 50 mV below 1.6 V, least current of the 15 tables |
| Corner of Mn's least current | fs, −40 °C | fs, −40 °C | fs, −40 °C | found by the scan |
| Mp width | 12 µm | 8 µm | 6 µm | 10 µA × 1.5 at its own V_high plus 10 mV, gate at 0.1 V, least of the 15 tables (sf, −40 °C) |
| Cgd of Mn | 0.635 pF | 0.241 pF | 0.094 pF | largest of the 15 tables |
| Cgd current at 0.2 V/µs | 127 nA | 48 nA | 19 nA | at most one third of the charge tail |
| Charge tail, least | 412 nA (9 units) | 183 nA (4 units) | 92 nA (2 units) | unit is 62.5 nA at nominal, least at high resistance and −40 °C |
| Least input-pair Vds | 314 mV | 316 mV | 326 mV | 4 VT = 80 mV at −40 °C; sf, −40 °C, low resistance |
| Least discharge-pair Vds | 242 mV | 217 mV | 192 mV | same corner |
| Compensation on gate_p | 0.33 pF | 0.31 pF | 0.31 pF | pfet_01v8, L = 4 µm, least Cgg of the tables at the operating Vsg |

The comparator input pairs are L = 2 µm with two fingers, which keeps 3σ of the difference of block A's two offsets within half of its 40 mV dead band with the assumed matching coefficients of 3.4 mV·µm (nfet_01v8) and 5.9 mV·µm (pfet_01v8). The load pairs are referred to the input by a gm ratio of 0.75, read from an operating point of the hand-sized block at tt and 27 °C, and not recomputed at each corner. The loads are pfet_01v8 at L = 0.5 µm and about 6 nA/µm for the headroom at sf and −40 °C.

## Compensation

The discharge loop of a block is a two-pole loop. The comparator output `gate_p` is a high-impedance node of some 20 fF, and Mp is a source follower into 30 pF whose pole moves with the sunk current. Without compensation, run I shows a limit cycle of 285 mV peak to peak at tt and 27 °C with 10 µA pushed in. A MOS capacitor of 0.3 pF from `gate_p` to VDD slows the comparator below the output pole, and with it run I settles at every one of the 30 points (1.018 V to 1.026 V), with less than 0.01 mV of swing between 100 µs and 200 µs. The capacitor is a pfet in the comparators' n-well, so it sits in strong inversion while Mp conducts.

## Quiescent current

The prediction sums the block references and tails at their ratio of the ladder current, the ladder itself, and 0.2 µA each for the servo and the bias, which are estimates until those parts are sized. Leakage of the output devices is not included.

| Resistance | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| nominal | 2.36 µA | 2.78 µA | 3.21 µA |
| high | 2.03 µA | 2.42 µA | 2.82 µA |
| low | 2.80 µA | 3.27 µA | 3.73 µA |

The nominal 2.78 µA lies above the 2.5 µA design target, because DR1 raised charge A's tail to nine units. The highest, 3.73 µA at low resistance and 85 °C, lies within the 4 µA row.

## Start-up

The bias start-up path is a diode-connected pfet_01v8 (W = 2 µm, L = 4 µm) from VDD to the ladder top. With the ladder dead it passes at least 4.3 µA at 1.6 V at every cold corner (least at sf, −40 °C), and with the ladder running at 1.8 V at most 7.2 nA (fs, 85 °C), within the 10 % of the least ladder current that the servo can absorb. The servo and bias that it starts are not built yet.

## Quarter-width Mn,A

With Mn,A a quarter as wide (623.5 µm) the worst corner (fs, −40 °C) needs Vgs = 0.616 V for 20 µA, and VOUT settles near 0.934 V, below V_low,B. Block B then carries the load, and the ripple row is predicted to fail, so the planted fault `mn_a_quarter` should be caught once the regulator and its tri bench exist.

## Area

| Part | Area | Source |
|---|---|---|
| `fcoc3_block_a` | 6223 µm² | generated layout |
| `fcoc3_block_b` | 4414 µm² | generated layout |
| `fcoc3_block_c` | 3472 µm² | generated layout |
| ladder | 319 µm² | bars at 1 µm pitch with 2 µm for contacts |
| servo, bias | 400 µm² each | estimate |
| core | 18,275 µm² | sum × 1.2 for placement |

The prediction leaves 9 % to the 20,000 µm² row. Each block still has its own isolated p-well ring, and the shared well that the core will draw for all three Mn should return about 1,000 µm².
