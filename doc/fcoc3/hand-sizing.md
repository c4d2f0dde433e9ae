# FCOC3 block A, hand sizing

Block A keeps VOUT inside a window from VLOW = 0.98 V to VHIGH = 1.02 V. Below VLOW the charge comparator, a five-transistor OTA with an nfet input pair and a pfet mirror load, raises `gate_n`, and the pass nfet Mn,A (XN) sources current from VDD into VOUT. Above VHIGH the discharge comparator, a current-mirror OTA, pulls `gate_p` low, and the pass pfet Mp,A (XP) sinks current from VOUT to VSS. Between the two thresholds both pass devices are off. A 62.5 nA reference current enters at IBN into the diode XB0, and every bias current in the block is a multiple of it.

The sizes below are the first hand sizing. The product is now sized by `fcoc size` (`doc/fcoc3/sizing.md`), and the hand record is kept as a test input in `tests/cases/design_record.toml`, where the compensation capacitor of the sizing step was added later. The bench figures on this page were made with the hand sizes and the first form of the block bench, which swept VOUT in 0.5 mV steps.

## Devices

Every device is drawn with 2 µm fingers.

| Role | Instance | Device | L (µm) | Fingers | W (µm) | Current |
|---|---|---|---|---|---|---|
| reference diode | XB0 | nfet_01v8 | 2 | 1 | 2 | 62.5 nA |
| charge tail | XC5 | nfet_01v8 | 2 | 4 | 8 | 250 nA |
| charge input pair | XC1, XC2 | nfet_01v8 | 2 | 4 | 8 | 125 nA each |
| charge load | XC3, XC4 | pfet_01v8 | 0.5 | 10 | 20 | 125 nA each |
| discharge tail | XD9 | nfet_01v8 | 2 | 2 | 4 | 125 nA |
| discharge input pair | XD1, XD2 | nfet_01v8 | 2 | 2 | 4 | 62.5 nA each |
| discharge load and mirrors | XD3 to XD6 | pfet_01v8 | 0.5 | 5 | 10 | 62.5 nA each |
| discharge nfet mirror | XD7, XD8 | nfet_01v8 | 2 | 1 | 2 | 62.5 nA each |
| Mn,A | XN | nfet_01v8 | 0.15 | 700 | 1400 | up to 20 µA |
| Mp,A | XP | pfet_01v8 | 0.15 | 6 | 12 | up to 10 µA |

## Runs

Each figure in this page names one of these runs.

| Run | What was simulated |
|---|---|
| S | ngspice DC sweep of one device, W = 2 µm (one finger), Vds = 0.8 V, source and body tied, corners tt ss ff sf fs at −40, 27 and 85 °C |
| OP | ngspice operating point of block A from the hand record, VOUT forced to VLOW (charge comparator) or VHIGH (discharge comparator), the same 15 corner and temperature points at 1.6 V and 1.8 V, and VOUT = 1.0 V where stated |
| B | `benches/block.sp` at the same 30 points on the schematic netlist. `signoff sim signoff/fcoc3.toml block` on the extracted netlist gave the same extremes to within 0.05 mV (it prints five digits) |

## Headroom

In this kit the sf corner pairs the fast nfet with the slow pfet, so the input pair of the charge comparator has the least room at sf and −40 °C. Its drain-source voltage is Vds(input) = VDD − Vsg(load) − (Vin − Vgs(input)), and it must stay above 4 VT, which is 80 mV at −40 °C.

| Device | L (µm) | Density | Gate voltage | Corner | Run |
|---|---|---|---|---|---|
| pfet_01v8 diode | 0.5 | 3 nA/µm | Vsg 0.92 V (worst) | sf −40 °C | S |
| pfet_01v8 diode | 0.5 | 3 nA/µm | Vsg 0.70 V | tt 27 °C | S |
| pfet_01v8 | 1 | 10 nA/µm | Vsg 1.03 V | sf −40 °C | S |
| nfet_01v8 | 1 | 30 nA/µm | Vgs 0.41 V (lowest) | sf 85 °C | S |
| nfet_01v8 | 1 | 30 nA/µm | Vgs 0.52 V | sf −40 °C | S |
| nfet_01v8 | 1 | 30 nA/µm | Vgs 0.58 V (highest) | fs −40 °C | S |

At 1.6 V and sf −40 °C this gives 1.6 − 0.92 − (0.98 − 0.52) ≈ 0.2 V for the input pair. Run OP at the same point gives 0.27 V, with the load at Vsg = 0.95 V and the input at Vgs = 0.60 V, whose source sits 0.38 V above VSS. A load of L = 1 µm would need 1.03 V and leave about 0.11 V, which is within 30 mV of the 80 mV floor. The loads therefore have L = 0.5 µm and run at about 6 nA/µm (125 nA in 20 µm and 62.5 nA in 10 µm).

## Supply current

| Branch | Units of 62.5 nA | Current |
|---|---|---|
| reference, fed from VDD | 1 | 62.5 nA |
| charge tail | 4 | 250 nA |
| discharge tail | 2 | 125 nA |
| discharge output branches, XD6 with XD7 and XD5 with XD8 | 2 | 125 nA |
| block | 9 | 562.5 nA |

Run B gives 0.539 µA at tt, 27 °C and 1.6 V, and 0.512 µA to 0.563 µA over all 30 points. Run OP at VOUT = 1.0 V and the same point shows where the rest goes. The tails carry 1 to 2 % less than their ratio because their Vds is lower than the diode's, and the discharge comparator is 20 mV from balance, so its output branches carry 49 nA and 58 nA instead of 62.5 nA.

## Offset

Each pair contributes σ(ΔVt) = Avt / √(W·L), taken with Avt = 3.4 mV·µm for nfet_01v8 and 5.9 mV·µm for pfet_01v8. These Avt values are assumed and were not extracted from the kit's mismatch models. Mirror pairs are referred to the input by the ratio of their gm to the input device's gm, taken from run OP at tt, 27 °C, 1.6 V.

| Comparator | Pair | W × L (µm) | σ(ΔVt) | gm ratio | σ at the input |
|---|---|---|---|---|---|
| charge | XC1, XC2 | 8 × 2 | 0.85 mV | 1 | 0.85 mV |
| charge | XC3, XC4 | 20 × 0.5 | 1.87 mV | 0.73 | 1.36 mV |
| discharge | XD1, XD2 | 4 × 2 | 1.20 mV | 1 | 1.20 mV |
| discharge | XD3, XD5 | 10 × 0.5 | 2.64 mV | 0.76 | 2.01 mV |
| discharge | XD4, XD6 | 10 × 0.5 | 2.64 mV | 0.76 | 2.01 mV |
| discharge | XD7, XD8 | 2 × 2 | 1.70 mV | 0.97 | 1.65 mV |

| Quantity | tt, 27 °C, 1.6 V | Worst of the 30 OP points |
|---|---|---|
| σ of the charge comparator | 1.61 mV | 1.80 mV |
| σ of the discharge comparator | 3.49 mV | 4.07 mV |
| σ of the difference | 3.85 mV | 4.44 mV (ff, 85 °C, 1.8 V) |
| 3σ of the difference | 11.5 mV | 13.3 mV |

The 3σ spread of the difference of the two trip points stays below the 40 mV dead band. The systematic offsets under Trip points narrow the band further, to 29.5 mV at ff, 85 °C and 1.8 V, which leaves about 16 mV after 3σ.

## Mn,A

Mn,A sits in an isolated p-well with its body at VOUT, so it has no body effect. The slowest nfet is at fs and −40 °C.

| Quantity | Value | Run |
|---|---|---|
| current density at Vgs = 0.55 V, fs −40 °C, L = 0.15 µm | 4.8 nA/µm | S |
| current density at Vgs = 0.60 V, fs −40 °C, L = 0.15 µm | 23 nA/µm | S |
| Vgs at 14 nA/µm, fs −40 °C | 0.585 V | S |
| Cgdo of one 2 µm finger, tt | 0.49 fF (0.25 fF/µm) | S, operating point of the device |

Rule DR1 limits the current that Cgd draws at 0.2 V/µs to one third of the 250 nA charge tail. That gives Cgd ≤ 0.42 pF and W ≤ about 1700 µm. Mn,A has 700 fingers of 2 µm, or 1400 µm, which is 0.34 pF and 69 nA at 0.2 V/µs.

At the 20 µA full load the density is 20 µA / 1400 µm = 14 nA/µm, which needs Vgs ≈ 0.585 V at fs −40 °C. With VDD = 1.6 V and VOUT = 0.98 V the charge comparator must then lift `gate_n` to about 1.565 V, within 35 mV of VDD. This is no margin at all, and the sizing step must revisit Mn,A and the swing of the charge comparator.

## Mp,A

Mp,A is an L = 0.15 µm pfet with 6 fingers (12 µm) in its own n-well, tied to VOUT. At Vsg = 1.0 V the weakest corner, sf −40 °C, gives about 2.5 µA/µm (run S). The sink row of the specification pushes 10 µA into VOUT, which needs 4 µm, so 12 µm is a margin of 3.

## Trip points

When VOUT equals VLOW the charge OTA is balanced and `gate_n` sits at the diode voltage V(load_c). To trip, `gate_n` has to fall to VDD/2, and the input must move by that swing divided by the gain A = gm(XC2) / (gds(XC2) + gds(XC4)). The predicted trip is

trip_charge = VLOW + (V(load_c) − VDD/2) / A.

The discharge OTA is estimated the same way. At VOUT = VHIGH its output `gate_p` rests at V(gate_p, balanced), the gain is A = gm(XD2) / (gds(XD5) + gds(XD8)), and trip_discharge = VHIGH + (V(gate_p, balanced) − VDD/2) / A.

| Quantity, tt, 27 °C, 1.6 V | Charge | Discharge | Run |
|---|---|---|---|
| gm of the input device | 3.07 µS | 1.55 µS | OP |
| gds of the nfet on the output (XC2, XD8) | 23.6 nS | 11.2 nS | OP |
| gds of the pfet on the output (XC4, XD5) | 16.8 nS | 7.9 nS | OP |
| A | 76.0 | 81.2 | OP |
| output at balance | 0.866 V | 0.509 V | OP |
| systematic offset | +0.87 mV | −3.58 mV | OP |
| predicted trip | 0.98087 V | 1.01642 V | OP |
| trip from the bench | 0.980875 V | 1.01652 V | B |

| Figure over the 30 points | Lowest | Highest | Run |
|---|---|---|---|
| trip_charge_v | 0.97801 V (sf, −40 °C, 1.6 V) | 0.98479 V (fs, 85 °C, 1.8 V) | B |
| trip_discharge_v | 1.01401 V (ff, 85 °C, 1.8 V) | 1.01771 V (fs, −40 °C, 1.6 V) | B |
| dead band, trip_discharge_v − trip_charge_v | 29.5 mV (ff, 85 °C, 1.8 V) | 39.1 mV (ss, −40 °C, 1.6 V) | B |
| iblock_ua | 0.512 µA (fs, −40 °C, 1.6 V) | 0.563 µA (ff, 85 °C, 1.8 V) | B |
| bench minus prediction, charge | −0.05 mV | +0.07 mV | B and OP |
| bench minus prediction, discharge | −0.02 mV | +0.64 mV | B and OP |

The charge estimate holds within 0.1 mV everywhere. The discharge estimate is looser because `gate_p` swings about 0.3 V from its balance point to VDD/2, over which the gain changes. Both trip points move inward as VDD and temperature rise. V(load_c) − VDD/2 grows with VDD, the balance point of `gate_p` falls when hot, and both gains fall when hot. `tests/test_block_trip.py` repeats the charge comparison at tt, 27 °C and 1.6 V with a tolerance of 0.5 mV.
