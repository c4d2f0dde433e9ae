# Review findings and their tests

Each finding of the design review of the plan has a row here with the test or run that shows its fix holds. Where the part is not built yet, the row names the step that brings it, and the open item stands in `signoff/pending`.

| Id | Fix | Shown by | State |
|---|---|---|---|
| DR1 | Cgd(Mn,A) × 0.2 V/µs at most one third of charge A's tail at the coldest corner | `fcoc.sizing.rules.cgd`, with a test just past it in `tests/test_sizing.py`. The sizing takes the largest Cgd of the tables and the least tail over temperature and resistor corners, and raised charge A's tail to nine units (412 nA least against 127 nA). The line row needs the supply bench. | partly shown; line row pending |
| DR2 | Worst corner found by scanning every corner and temperature, never by name | `fcoc.devices.worst` scans every table for the least current or the largest gate voltage, and no corner is named in the code. `tests/test_tables.py` checks the pick with unequal tables in both orders, and over the committed slices it finds fs at −40 °C as the least nfet current at Vgs = 0.55 V. The tables are swept at the 2 µm finger width of the generators. The ripple row at fs needs the tri bench. | partly shown; ripple row pending |
| DR3 | Block A's comparators sized from the dead band; quiescent row over 30 samples; proof of the section order over 30 seeds | The sizing holds 3σ of block A's offset difference within half of the dead band (`docs/fcoc3/sizing.md`). The quiescent_mc row needs the dc bench and the core, and the proof comes with `fcoc proof`. | open: quiescent_mc and proof pending |
| DR4 | The planted ladder short straps the whole bottom section | Faults `ladder_short_lvs` and `ladder_short_window`, listed in `signoff/fcoc3.toml` and open until the ladder is drawn | open: faults pending |
| DR5 | `make` stops at the views, `make datasheet` fails on a missing report | `make` builds netlists and layouts only. The datasheet step brings `make datasheet` and its test on a missing report. | open: datasheet pending |
| DR6 | 4 VT across every saturated device at 1.6 V and every corner | `fcoc.sizing.rules.headroom` checks the input pair and tail of every comparator at 1.6 V over the 15 tables and three resistor corners, with a test just past the rule and a test of the pick in both orders. The least is 192 mV against 80 mV (block C discharge pair, sf, −40 °C, low resistance). The block bench's trip points at every corner on the extracted netlist (`signoff sim signoff/fcoc3.toml block`) show both comparators of block A switching when cold. | partly shown; window and sink rows pending |
| DR7 | Mn,A sized for its own rows, never for the quarter-width fault | Mn,A is sized from the load at fs and −40 °C with a margin of 1.25. design.json predicts VOUT = 0.934 V at 20 µA with a quarter-width Mn,A, below V_low,B, so the ripple row should catch `mn_a_quarter`. The fault is listed and open. | open: fault pending |
| DR8 | dc bench powers up from zero; start-up path checked at 1.6 V when cold | Comes with the dc bench and the bias block | open: dc rows pending |
| DR9 | Ladder sized from sorted ratios, wired through a section-to-tap map; proof runs its threshold deck first | `fcoc.sizing.ladder` sorts the ratios, and `tests/test_ladder.py` shows that a shuffled specification gives the same lengths and that swapping V_low and V_high moves only the tap names. The wiring of sections to taps comes with the core. `fcoc proof` and the fault `threshold_swap` are open. | partly shown; proof and fault pending |
| DR10 | Short form for every bench, CI budget measured | The block bench is one dc sweep of 33 points in 2.5 mV steps from a first guess, with no transient. `docs/ci-budget.md` holds the measured times. | shown for the block bench |
| DR11 | All Mn share one isolated p-well; core area and hot quiescent current reported | Each block's Mn is drawn as rows in one isolated p-well. design.json reports the core area (18,275 µm² predicted) and the quiescent current at every temperature and resistor corner (3.73 µA at low resistance and 85 °C). The shared well across the blocks comes with the core. | partly shown; area row pending |
| DR12 | One ngspice process per device, corner and temperature | `fcoc tables` runs 30 processes. Each loads the models once and solves all 48 pairs of L and body bias as separate instances on one gate and drain sweep, which `tests/test_tables.py` checks on the deck. A table is 1.3 MB, 38 MB for the 30. They took 24.7 s on 8 cores when `fcoc tables` ran alone on 24 December 2026, and 31 s within the step-by-step run of `docs/ci-budget.md`. | shown |

## Cases from a second review

Three cases were raised by reading the plan and the specification. Each was checked with the shortest simulation that would show it.

| Id | Case | Finding | Fix and test | State |
|---|---|---|---|---|
| R1 | The discharge loop of block A can oscillate, and a constant injected current from an operating point would hide it | Held. Block A alone on 30 pF with 10 µA pushed in as a step runs into a limit cycle of 285 mV peak to peak at tt and 27 °C (`docs/fcoc3/sizing.md`, run I). The charge loop settled at a steady 0.2 µA load. | A 0.3 pF MOS capacitor from `gate_p` to VDD in every block, sized by the sizing step from the tables. `tests/test_block_stability.py` checks that the step settles, and that the same deck without the capacitor still cycles. A phase-margin check in `fcoc proof` over loads and sunk currents at every corner, and the inject bench's step, are open. | partly fixed; the proof check (`proof:thresholds`) and the inject bench's step (`fcoc3:spec:sink`) pending |
| R2 | Every bias current follows the ladder resistor, whose corners were never sized or simulated | Held. The model's resistor corners and temperature coefficient move the ladder current from 0.37 µA to 0.68 µA, and every bias copy with it. | The sizing predicts every figure at the three resistor corners and takes the least tail for DR1 and the highest current for the budget. `signoff/fcoc3.toml` adds tt corners with high and with low resistance and capacitance, so every row is held there too. The proof runs at those corners are open. | partly fixed; the proof runs (`proof:thresholds`, `proof:quiescent`) pending |
| R3 | Power-up is shown only with a 100 µs ramp, which can start a dead bias loop by coupling | Held for the plan, part not built. The bias and servo do not exist yet. | The sizing's start-up rule now asks for a stated minimum (10 nA at 1.6 V at every cold corner; 4.3 µA is predicted) and a running current below 10 % of the least ladder current. A slow power-up run and the comparison with the worst opposing leakage come with the bias block and `fcoc proof`. | open; the slow power-up (`proof:thresholds`) and the bias block pending |
