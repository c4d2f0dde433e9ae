# Block A at light load and with current pushed in

Block A alone holds every steady load, so its charge loop must follow the load through zero and its discharge loop must catch current pushed into VOUT. Both are judged by the block bench, `benches/block_transient.sp`, on `fcoc3_block_a` with ideal thresholds at 0.98 V and 1.02 V, an ideal 62.5 nA reference and 30 pF from VOUT to VSS as bench stimulus. The sign-off runs it on the extracted block at 42 points (seven corners, three temperatures, two supplies).

| Figure | Stimulus | Row |
|---|---|---|
| `ripple_mv` | 1 kHz triangular load from 0 to 20 µA, one period from the 20 µA operating point | at most 20 mV, design target 10 mV |
| `line_0ua_mv`, `line_200na_mv`, `line_20ua_mv` | VDD stepped in 1 µs to the other end of 1.6 V to 1.8 V, at each load, largest VOUT change from the value before the step | at most 40 mV |
| `vout_peak_v` | 10 µA pushed into VOUT with a 100 ns edge and no load, highest VOUT | at most 1.2 V |
| `sink_settle_mv` | VOUT swing from 30 µs to 40 µs after the same step | at most 5 mV |

The bench runs its five transients in one ngspice process, so the extracted block is expanded once. If any measure fails, it prints nothing and exits with an error.

## Charge section

Near zero load Mn,A runs in weak inversion, so its gate must move by n·VT·ln(10) for each decade of load while the triangle passes through zero. The comparator can only slew `gate_n` at its tail current over the capacitance on that node, and the ripple is set by the ratio of the comparator's gm to that capacitance. Three changes raise the ratio:

- Mn is drawn in 7 µm fingers. The nfet_01v8 model bin at 7 µm gives 2 to 3 times the current density of a 2 µm finger at ss and fs, −40 °C, so Mn,A needs 826 µm in place of 2,494 µm and its gate capacitance falls with it. The tables are swept at every width that the generators draw (nfet at 2 µm and 7 µm, pfet at 2 µm), and the sizing refuses a device whose width has no table. Mp stays at 2 µm because pfet_01v8 gives no such gain at the wider bins.
- Charge A's tail is raised until the least gm over the largest gate capacitance reaches 3.7e6 /s at every corner. Runs T1 to T3 set that value.
- A capacitor from `gate_n` to VSS (XCN, nfet_01v8 at L = 4 µm) holds the loop's phase margin. Because Mn is a follower, most of its Cgs is bootstrapped by VOUT, and above gm_n/C_L the loop is two integrators. Without XCN the sizing's model gives less than 45° at every load down to I_nl.

The sizing finds the count of XCN fingers that gives 45° of phase margin at every corner, resistor corner and supply for loads from I_nl = 15 µA to 20 µA, from a small-signal model of the five-transistor stage, the gate node and the follower into 30 pF. Below I_nl the loop counts as nonlinear and the ripple figure judges it. An ac loop-gain run of the schematic, broken at the gate of XC2, agrees with the model within a factor of 1.2 in crossover and 4° in margin at tt and 27 °C (`tests/test_charge_loop_ac.py`).

The quiescent budget paid for the larger tail. Blocks B and C discharge only in transients, so their adaptive tails have one finger instead of three, and block C's charge tail is one unit where the Cgd rule of DR1 allows it.

## Discharge section

`gate_p` used to rest at VDD and had to travel about 1.2 V before Mp,A sank 10 µA. A clamp now holds it just above VOUT. A pfet diode from VOUT (XR1) biased by a reference copy (XR2) sets `clamp_g`, and a long pfet follower (XR3) from `gate_p` stops the node from rising more than its Vsg above `clamp_g`. The comparator's pull-up copy (XD5) keeps XR3 on at rest. The sizing checks that `gate_p` rests between VOUT and VOUT + 0.25 V at every corner and that Mp passes at most a tenth of the clamp's bias there. At tt, 27 °C the prediction is 1.157 V against 1.153 V in an operating point of the schematic (`tests/test_block_trip.py`). In that operating point `clamp_g` sits at 33 mV, so XR2 is in triode and XR3's own Vsg sets the rest.

The pull-down grows with the overdrive. An 8 µm long copy of the discharge mirror (XDA) feeds the VOUT side's current back into the discharge tail, so the tail grows as VOUT rises above V_high. Run D1 shows a copy gain of 1.3, not the 0.75 of its W/L ratio, because the long device's threshold is lower, and the sizing uses the measured gain for the tail's rest current and the loop model. With 10 µA sunk the tail runs at 2.9 times its own current.

The capacitor on `gate_p` (XCC) trades the peak against damping. A small-signal margin of 45° at 10 µA sunk would need more than nine fingers, and every finger added raises the peak (runs D2 to D4). One finger leaves a limit cycle of 100 mV to 157 mV (run F1). The count is therefore set from the block bench at three fingers, the least count that settles at every corner with room under 1.2 V. Its ac margin is 12.5° at tt, 27 °C (run D5), so the discharge loop rings for a few microseconds after a step. That figure stands as a listed miss in `tests/test_discharge_loop_ac.py`, and the review table keeps it open.

## Runs

| Run | What was run | Result |
|---|---|---|
| B0 | extracted block A of project commit 78e2836 at the corners named, as reported in the issue "Blocks that hold at light load and with current pushed in" | ripple 20.5 mV (tt, 27 °C, 1.6 V), 24.7 mV (tt, 85 °C), 25.3 mV (ff, 85 °C, 1.8 V), 15.2 mV (ss, −40 °C); peak 1.257 V (tt, 27 °C, 1.6 V), 1.261 V (ff, 85 °C, 1.8 V), 1.272 V (ss, −40 °C, 1.6 V) |
| T1 | `signoff sim signoff/fcoc3.toml block_transient --schematic`, 42 points, charge tail 8 units, XCN 9 fingers, gm/C 2.74e6 /s | worst ripple 12.40 mV (ss, 27 °C, 1.8 V) |
| T2 | as T1, charge tail 12 units, charge load 11 fingers, gm/C 4.02e6 /s | 8.93 mV (ss, 27 °C, 1.8 V) |
| T3 | as T1, charge tail 16 units, charge load 14 fingers, gm/C 5.26e6 /s | 7.48 mV (sf, 27 °C, 1.8 V) |
| T4 | as T1, the sized design: charge tail 14 units, XCN 14 fingers, gm/C 3.81e6 /s | 9.28 mV (ss, 85 °C, 1.8 V) |
| D1 | operating point of block A's schematic at tt, 27 °C, 1.6 V, VOUT forced to 0.98 V | XDA 73.2 nA, XD7 56.4 nA (gain 1.30), VOUT-side share of the discharge tail 0.29 |
| D2 | `signoff run signoff/fcoc3.toml --only spec`, extracted, 42 points, the T1 design with XCC at 3 fingers | peak 1.181 V (ss, 85 °C, 1.8 V), settle at most 0.002 mV |
| D3 | as D2 with XCC at 5 fingers | peak 1.197 V (ss, 85 °C, 1.8 V), settle 0 mV |
| D4 | as D2 with XCC at 9 fingers | peak 1.217 V (ss, 85 °C, 1.8 V), 11 of 42 points above 1.2 V |
| D5 | ac loop gain of the schematic's discharge loop, broken at the gate of XD2, 10 µA sunk, 1.6 V | margin −1.2°, 6.9°, 12.5°, 20.7° and 31.9° at 1, 2, 3, 5 and 9 fingers (tt, 27 °C); 12.7° at 3 fingers (ss, 85 °C) |
| F1 | as T4 with the planted fault `gate_p_capacitor` (XCC at one finger) | settle up to 153 mV (fs, 85 °C, 1.6 V), 38 of 42 points above 5 mV; peak 1.123 V |
| E1 | `signoff run signoff/fcoc3.toml --only drc,lvs,pex,spec`, extracted, 42 points, the sized design | see below |

The T runs varied only block A's tail and load in design.json, and gm/C is the sizing's least gm over the largest gate capacitance for those sizes. Interpolating T1 and T2 gives 10 mV at 3.6e6 /s, and the sizing holds 3.7e6 /s.

## Result

| Figure | Before (B0) | After (E1) | Worst corner after |
|---|---|---|---|
| Ripple | 25.3 mV | 9.99 mV | sf, 27 °C, 1.8 V |
| Line, no load | | 6.94 mV | ff, 85 °C, 1.6 V |
| Line, 200 nA | | 10.45 mV | ff, 85 °C, 1.6 V |
| Line, 20 µA | | 11.27 mV | ff, 85 °C, 1.8 V |
| Peak with 10 µA pushed in | 1.272 V | 1.185 V | ss, 85 °C, 1.8 V |
| Settle after the push | | 0.004 mV | fs, 85 °C, 1.6 V |
| Block A supply current at VOUT = 1.0 V | | 1.39 µA to 1.44 µA | |

Every block row holds at all 42 points after extraction, and the ripple meets the 10 mV design target at every corner with 0.01 mV to spare. Extraction adds about 0.7 mV of ripple and 34 mV of peak against the schematic. The predicted quiescent current of the regulator is 2.96 µA at nominal and 3.99 µA at its highest (low resistance, 85 °C), within the 4 µA row by 0.3 %.
