# Block A at light load and with current pushed in

Block A alone holds every steady load, so its charge loop must follow the load through zero and its discharge loop must catch current pushed into VOUT. Both are judged by the block bench, `benches/block_transient.sp`, on `fcoc3_block_a` with ideal thresholds at 0.98 V and 1.02 V and 30 pF from VOUT to VSS as bench stimulus. The sign-off runs it on the extracted block at 42 points (seven corners, three temperatures, two supplies).

| Figure | Stimulus | Row |
|---|---|---|
| `ripple_mv` | 1 kHz triangular load from 0 to 20 µA, one period from the 20 µA operating point | at most 20 mV, design target 10 mV |
| `line_0ua_mv`, `line_200na_mv`, `line_20ua_mv` | VDD stepped in 1 µs to the other end of 1.6 V to 1.8 V, at each load, largest VOUT change from the value before the step | at most 40 mV |
| `vout_peak_v` | 10 µA pushed into VOUT with a 100 ns edge and no load, highest VOUT | at most 1.2 V |
| `sink_settle_mv` | VOUT swing from 30 µs to 40 µs after the same step | at most 5 mV |

The bench runs its five transients in one ngspice process, so the extracted block is expanded once. If any measure fails, it prints nothing and exits with an error.

The block's reference follows the ladder as the bias will. The bench draws a quarter of the current of VSET over one sky130_fd_pr__res_xhigh_po bar of the ladder's nominal 4 MΩ, 62.5 nA at tt and 25 °C. ngspice leaves the body's temperature coefficients out of this model, because its resistance is an expression, so the bench applies the model file's tc1 and tc2 itself. The reference then runs from 46 nA (high resistance, −40 °C) to 85 nA (low resistance, 85 °C), as the sizing assumes.

## Charge section

Near zero load Mn,A runs in weak inversion, so its gate must move by n·VT·ln(10) for each decade of load while the triangle passes through zero. The comparator can only slew `gate_n` at its tail current over the capacitance on that node, and the ripple is set by the ratio of the comparator's gm to that capacitance. Three changes raise the ratio:

- Mn is drawn in 7 µm fingers. The nfet_01v8 model bin at 7 µm gives 2 to 3 times the current density of a 2 µm finger at ss and fs, −40 °C, so Mn,A needs 826 µm in place of 2,494 µm and its gate capacitance falls with it. The tables are swept at every width that the generators draw (nfet at 2 µm and 7 µm, pfet at 2 µm), and the sizing refuses a device whose width has no table. Mp stays at 2 µm because pfet_01v8 gains nothing from the wider bins.
- Charge A's tail is raised until the least gm over the largest gate capacitance reaches 3.3e6 /s at every corner. Runs T1 to T4 set that value.
- A capacitor from `gate_n` to VSS (XCN, nfet_01v8 at L = 4 µm) holds the loop's phase margin. Because Mn is a follower, most of its Cgs is bootstrapped by VOUT, and above gm_n/C_L the loop is two integrators. Without XCN the sizing's model gives less than 45° at every load down to I_nl.

The sizing finds the count of XCN fingers that gives 45° of phase margin at every corner, resistor corner and supply for loads from I_nl = 15 µA to 20 µA, from a small-signal model of the five-transistor stage, the gate node and the follower into 30 pF. Below I_nl the loop counts as nonlinear and the ripple figure judges it. An ac loop-gain run of the schematic, broken at the gate of XC2, agrees with the model within a factor of 1.2 in crossover and 4° in margin at tt and 27 °C (`tests/test_charge_loop_ac.py`).

The clamp of the discharge section also draws 57 nA to 61 nA from VOUT at 27 °C and 85 °C, and 22 nA to 52 nA at −40 °C (run D6). This pre-load keeps Mn,A out of deep weak inversion as the load passes through zero, and it took 2 mV off the worst ripple once the clamp's pfets were given wells of their own (run T4 against run R0).

The quiescent budget paid for the larger tail. Blocks B and C discharge only in transients, so their adaptive tails have one finger instead of three, and block C's charge tail is one unit where the Cgd rule of DR1 allows it.

## Discharge section

`gate_p` used to rest at VDD and had to travel about 1.2 V before Mp,A sank 10 µA. A clamp now holds it just above VOUT. A pfet diode from VOUT (XR1) biased by a reference copy (XR2) sets `clamp_g`, and a long pfet follower (XR3) from `gate_p` stops the node from rising more than its Vsg above `clamp_g`. The comparator's pull-up copy (XD5) keeps XR3 on at rest. XR1 sits in Mp's well at VOUT and XR3 in a well of its own at `gate_p`, so neither sees body effect. Below about 27 °C the diode needs more than VOUT, and `clamp_g` then rests within a few tens of millivolts of VSS with XR2 in triode, so XR3's own Vsg sets the rest. The sizing models both cases and checks that `gate_p` rests between VOUT and VOUT + 0.25 V at every corner, and that Mp passes at most a tenth of the clamp's bias there. Run D6 gives 1.157 V to 1.190 V over the 15 process and temperature points, and the prediction at tt, 27 °C lies within 13 mV of an operating point of the schematic (`tests/test_block_trip.py`).

The pull-down grows with the overdrive. An 8 µm long copy of the discharge mirror (XDA) feeds the VOUT side's current back into the discharge tail, so the tail grows as VOUT rises above V_high. Run D1 shows a copy gain of 1.3 at tt, 27 °C, not the 0.75 of its W/L ratio, because the long device's threshold is lower. The tables stop at L = 4 µm, so the sizing takes the measured 1.3 for the tail's rest current and the loop model. Over corners the gain runs from 1.13 hot to 1.57 cold while the VOUT side's share at rest falls as the gain rises, so their product, which sets the rest current, stays between 0.37 and 0.39 against the sizing's 0.385. With 10 µA sunk the tail runs at 2.9 times its own current, and the loop does not latch (the review's dc sweeps up and down agree at every corner, on the design before the clamp's wells).

The capacitor on `gate_p` (XCC) trades the peak against damping. A small-signal margin of 45° at 10 µA sunk would need more than nine fingers, and every finger added raises the peak (runs D2 to D4). One finger leaves a limit cycle of up to 154 mV (run F1). The count is therefore set from the block bench at three fingers, the least count that settles at every corner with room under 1.2 V. Its ac margin is 12.4° at tt, 27 °C (run D5), so the discharge loop rings for a few microseconds after a step. That figure stands as a listed miss in `tests/test_discharge_loop_ac.py`, and the review table keeps it open.

## Runs

| Run | What was run | Result |
|---|---|---|
| B0 | extracted block A of project commit 78e2836 at the corners named, with an ideal 62.5 nA reference, as reported in the issue "Blocks that hold at light load and with current pushed in" | ripple 20.5 mV (tt, 27 °C, 1.6 V), 24.7 mV (tt, 85 °C), 25.3 mV (ff, 85 °C, 1.8 V), 15.2 mV (ss, −40 °C); peak 1.257 V (tt, 27 °C, 1.6 V), 1.261 V (ff, 85 °C, 1.8 V), 1.272 V (ss, −40 °C, 1.6 V) |
| R0 | `signoff sim signoff/fcoc3.toml block_transient --schematic`, 42 points, the reference following the ladder, the clamp's pfets with their bodies at VDD, charge tail 14 units, XCN 14 fingers | worst ripple 10.41 mV (tt_res_high, −40 °C, 1.8 V), peak 1.155 V |
| T1 | as R0 with the clamp's pfets in their own wells and the design sized for gm/C 2.6e6 /s: charge tail 8 units, XCN 9 fingers, gm/C 2.74e6 /s | worst ripple 10.69 mV (tt_res_high, 85 °C, 1.6 V) |
| T2 | as T1 sized for 3.0e6 /s: tail 10 units, XCN 11, gm/C 3.12e6 /s | 9.58 mV (tt_res_high, 85 °C, 1.6 V) |
| T3 | as T1 sized for 3.3e6 /s: tail 12 units, XCN 13, gm/C 3.42e6 /s | 9.05 mV (tt_res_high, 85 °C, 1.6 V) |
| T4 | as T1 sized for 3.7e6 /s: tail 14 units, XCN 14, gm/C 3.81e6 /s | 8.41 mV (tt_res_high, 85 °C, 1.6 V) |
| D1 | operating points of block A's schematic (clamp bodies at VDD) at the 15 process corners and temperatures, 1.6 V, VOUT forced to 0.98 V, 62.5 nA reference | at tt, 27 °C XDA 73.2 nA and XD7 56.4 nA (gain 1.30), VOUT-side share of the discharge tail 0.29; over the 15 points gain 1.13 (sf, 85 °C) to 1.57 (fs, −40 °C), share 0.24 to 0.33, their product 0.37 to 0.39 |
| D2 | `signoff run signoff/fcoc3.toml --only spec`, extracted, 42 points, ideal reference, an earlier design (tail 8, XCN 9, clamp bodies at VDD) with XCC at 3 fingers | peak 1.181 V (ss, 85 °C, 1.8 V), settle at most 0.002 mV |
| D3 | as D2 with XCC at 5 fingers | peak 1.197 V (ss, 85 °C, 1.8 V) |
| D4 | as D2 with XCC at 9 fingers | peak 1.217 V (ss, 85 °C, 1.8 V), 11 of 42 points above 1.2 V |
| D5 | ac loop gain of the schematic's discharge loop, broken at the gate of XD2, 10 µA sunk, tt, 27 °C, 1.6 V (`tests/test_discharge_loop_ac.py`) | margin 0.1°, 7.1°, 12.4°, 20.4° and 31.7° at 1, 2, 3, 5 and 9 fingers; crossover 1.28 MHz at 3 fingers |
| D6 | as D1 with the clamp's pfets in their own wells | `gate_p` 1.157 V to 1.190 V, `clamp_g` 0.01 V to 0.33 V, XR2 21.5 nA (sf, −40 °C) to 61 nA, Mp at most 3.3 nA (ff, 85 °C) |
| F1 | as T3 with the planted fault `gate_p_capacitor` (XCC at one finger) | settle up to 154 mV (tt_res_low, 85 °C, 1.6 V), 28 of 42 points above 5 mV; peak 1.139 V |
| E1 | `signoff run signoff/fcoc3.toml --only drc,lvs,pex,spec`, extracted, 42 points and 30 mismatch samples at tt, −40 °C, 1.8 V, the sized design (T3) | see below |

The T runs are sized by `fcoc size` with only GM_OVER_GATE changed, and gm/C is the sizing's least gm at the least reference over the largest gate capacitance. Between T1 and T2 the ripple crosses 10 mV near 3.0e6 /s on the schematic. The sizing holds 3.3e6 /s, which leaves about 1 mV for extraction (0.3 mV in E1) and mismatch.

## Result

| Figure | Before (B0) | After (E1) | Worst corner after |
|---|---|---|---|
| Ripple | 25.3 mV | 9.30 mV | tt_res_high, 85 °C, 1.6 V |
| Ripple, 30 mismatch samples | | 8.83 mV | tt, −40 °C, 1.8 V, sample 12 |
| Line, no load | | 6.98 mV | ff, 85 °C, 1.6 V |
| Line, 200 nA | | 11.00 mV | tt_res_high, −40 °C, 1.6 V |
| Line, 20 µA | | 12.45 mV | tt_res_high, −40 °C, 1.8 V |
| Peak with 10 µA pushed in | 1.272 V | 1.171 V | tt_res_high, −40 °C, 1.8 V |
| Peak, 30 mismatch samples | | 1.186 V | tt, −40 °C, 1.8 V, sample 18 |
| Settle after the push | | 0.001 mV | ff, 85 °C, 1.6 V |
| Block A supply current at VOUT = 1.0 V, 62.5 nA reference | | 1.27 µA to 1.32 µA | |

Every block row holds at all 42 points after extraction, and the ripple meets the 10 mV design target at every corner. The predicted quiescent current of the regulator is 2.84 µA at nominal and 3.82 µA at its highest (low resistance, 85 °C), within the 4 µA row. The mismatch samples are printed by stretch rows and gate nothing. The review found that mismatch moves the discharge trip by more than the sizing's offset model allows, so the peak's 14 mV of margin under mismatch at tt, −40 °C is the figure to watch (review row N8).
