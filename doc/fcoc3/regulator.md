# FCOC3 on the schematic

`fcoc3_core` wires the ladder, the servo, the bias, the start-up and the three blocks, and `fcoc3` adds the output capacitor. Each block's comparators sit on the taps that `ladder.wiring` of `design.json` names (block A on low_a and high_a, B on low_b and high_b, C on low_c and high_c), and each takes its reference from its own copy in the bias cell. The output capacitor is 24 units of sky130_fd_pr__cap_mim_m3_1 of 25 × 25 µm, 30.36 pF by the kit's model, each written as its own instance with its top plate on VOUT. Neither cell holds an ideal element, and neither is laid out yet, so every figure on this page comes from the schematic.

| Cell | Ports | Contents |
|---|---|---|
| `fcoc3_core` | VDD, VSS, VSET, VOUT | `fcoc3_ladder`, `fcoc3_servo`, `fcoc3_bias`, `fcoc3_startup`, `fcoc3_block_a` to `_c` |
| `fcoc3` | VDD, VSS, VSET, VOUT | `fcoc3_core` and the output capacitor from VOUT to VSS |

| Run | What was run |
|---|---|
| F2 | `python -m fcoc.sim.first_look build/fcoc3/design.json`, the schematic of `fcoc3` at tt, 27 °C, 1.6 V with VOUT forced from 0.85 V to 1.15 V over 3 ms after a 100 µs power-up |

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
