Review findings and their tests
===============================

The table holds every finding of the design review of the plan (DR1 to DR21) and the three cases of a second review (R1 to R3), each with the fix as built and the test or run that covers it. The fixes of DR13, DR14, DR16 and DR17 are built, and DR15 is built as far as the tool's own decks go. DR13 to DR21 carry the severity that the review gave them, and every other row carries the severity that its failing case implies. Rows N1 to N14 are the failing cases found while the light-load and discharge changes were built and checked, N15 to N22 those found while the servo, bias and start-up were built, N23 one found with the regulator's benches, N24 to N30 those found while the servo was compensated through its current buffer, N31 one found with the regulator's inject bench, N32 and N33 those found while ``fcoc proof`` and its fault were built, and N34 one found by a power-up without VSET. N25 to N30 were raised by one reviewer, a helper given only the requirements, the plan and the sized netlists of the buffered servo, who checked each case with short ngspice runs outside the repository. N16 to N22 were raised or confirmed by one reviewer, a helper given only the requirements, the issue and the plan of the three cells, with the sized netlists, who checked each case with short ngspice runs outside the repository. N4 to N14, except N7, come from one reviewer, a helper given only the requirements, the specification, the plan and the block's netlist, who checked each case with the shortest ngspice run on block A's schematic (decks kept outside the repository). Where a part is not built, the row names the step of the plan's order of work that brings it, and the open item stands in ``signoff/pending``.

Figures in the failing case column are those of the reviews' own checks. Figures in the fix column come from run S of ``doc/fcoc3/sizing.md`` (``fcoc tables`` then ``fcoc size specs/fcoc3.toml``, 25 December 2026) unless another run is named. Runs named T, D, F and E are those of ``doc/fcoc3/light-load.md``. The second review raised its cases by reading the plan and the specification, and checked each with the shortest simulation that would show it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - A 0.2 V/µs VDD step at 20 µA drives Cgd(Mn,A)·dVDD/dt into the gate of Mn,A. The sinking error of charge A then fails the 40 mV line row.
     - serious
     - ``fcoc.sizing.rules.cgd`` holds Cgd(Mn,A) × 0.2 V/µs at most one third of charge A's tail. The sizing takes the largest Cgd of the tables and the least tail over temperature and resistor corners, With Mn,A in 7 µm fingers its Cgd is 0.211 pF, so the rule asks for 126 nA. Charge A's tail of 12 units, set by gm/C_gate (DR13), gives 549 nA least.
     - ``tests/test_sizing.py::test_rule_cgd_just_past`` and ``test_design_rules_hold``. The line row at 20 µA at every corner comes with the supply bench of step 3 (``fcoc3:spec:line`` in ``signoff/pending``).
   * - DR2
     - The corner names do not order the devices (nfet_01v8 at −40 °C is weakest at fs, not ss). An Mn,A sized at ss with less than 1.7 times margin hands the load to block B at fs and fails the ripple row.
     - serious
     - ``fcoc.devices.worst`` scans every table for the least current or the largest gate voltage, and no corner is named in the code. The tables are swept at every finger width that the generators draw (DR16).
     - ``tests/test_tables.py::test_worst_case_picks_right_in_both_orders`` (unequal tables in both orders), ``test_worst_case_over_committed_slices`` (fs at −40 °C as the least nfet current at Vgs = 0.55 V, at both widths and in both orders) and ``tests/test_sizing.py::test_worst_corner_comes_from_the_scan``. The ripple row at fs comes with the tri bench of step 2c (``fcoc3:spec:ripple`` in ``signoff/pending``).
   * - DR3
     - Under mismatch V_high,A can fall below V_low,A. Mn,A and Mp,A then conduct together and tens of µA flow from VDD to VSS, while VOUT looks right. No check sees it, because the mismatch rows judge VOUT only.
     - serious
     - The comparator input pairs are L = 2 µm with two fingers, which holds 3σ of the difference of block A's two offsets within half of the dead band (``doc/fcoc3/sizing.md``). On the extracted block A, 30 samples give a dead band of 36.2 ± 4.8 mV, least 28.8 mV (run M1, N8). The dc bench reads the quiescent current over 30 samples at each temperature and supply, and the highest of the 180 runs is 2.804 µA (tt, 85 °C, 1.8 V), so no sample has block A's two output devices on together. ``fcoc proof`` orders the six thresholds and holds block A's dead band at the sizing's least of 20 mV at the 42 points and over 30 seeds on the regulator's schematic, least 26.7 mV at seed 6 (run P1 of ``doc/fcoc3/proof.md``).
     - Row quiescent_mc over 180 runs on the schematic (run W1 of ``doc/fcoc3/regulator.md``; ``fcoc3:spec:quiescent_mc`` in ``signoff/pending`` until the core is laid out), ``tests/test_first_look.py``, and the order by section over 30 seeds in ``fcoc proof`` of step 3 (``proof:thresholds`` in ``signoff/pending``).
   * - DR4
     - The servo pins the ratio-1 tap to VSET, so a short across one ladder section or one bar of the bottom section moves V_low,A by at most 15 mV. The planted short then passes the window row.
     - moderate
     - None built, because the ladder is not drawn yet. The faults ``ladder_short_lvs`` and ``ladder_short_window`` are listed in ``signoff/fcoc3.toml`` with the whole bottom section strapped from the V_low,C tap to VSS.
     - The faults ``fcoc3:faults:ladder_short_lvs`` (against LVS) and ``fcoc3:faults:ladder_short_window`` (against the window row at 20 µA) of step 4, in ``signoff/pending``.
   * - DR5
     - The datasheet step read sign-off results that a clean build does not have, so ``make`` would fail on every clean clone or read a stale run.
     - moderate
     - ``make`` stops after the netlists and layouts and reads no sign-off result. ``make datasheet`` is not built.
     - A test of ``make datasheet`` on a missing report, with the datasheet of step 5 (``handover:datasheet`` in ``signoff/pending``).
   * - DR6
     - The pfet_01v8 loads need about 1 V of Vsg at ss and −40 °C, so an nMOS pair with inputs near 1.0 V keeps almost no Vds at VDD = 1.6 V. The servo and the discharge comparators stop working when cold, and all thresholds move.
     - serious
     - ``fcoc.sizing.rules.headroom`` checks the input pair and tail of every comparator at 1.6 V over the 15 tables and three resistor corners. The least is 192 mV against 80 mV (block C discharge pair, sf, −40 °C, low resistance).
     - ``tests/test_sizing.py::test_rule_headroom_just_past`` and ``test_headroom_picks_the_tighter_corner_in_both_orders``. The block bench on the extracted netlist (``signoff sim signoff/fcoc3.toml block``, rows block_trip_charge and block_trip_discharge at 42 points) shows both comparators of block A switching when cold. The window and sink rows at the cold corners come with steps 2c and 3 (``fcoc3:spec:vout_noload``, ``fcoc3:spec:vout_fullload`` and ``fcoc3:spec:sink`` in ``signoff/pending``).
   * - DR7
     - The margin of Mn,A was held under four only so that the quarter-width fault would be caught, which makes the design weaker for the sake of a fault.
     - minor
     - Mn,A is sized from the load at fs and −40 °C with a margin of 1.25. ``report.json`` predicts VOUT = 0.934 V at 20 µA with a quarter-width Mn,A, below V_low,B, so the ripple row should catch ``mn_a_quarter``.
     - ``tests/test_sizing.py::test_mn_a_carries_the_load_at_the_worst_corner`` and ``test_quarter_width_hands_the_load_to_block_b``. The fault against the ripple row comes with step 4 (``fcoc3:faults:mn_a_quarter`` in ``signoff/pending``).
   * - DR8
     - The bias loop can rest at zero current, and a bench that starts from an operating point can be solved into the live state. A regulator that stays dead after power-up could then sign off.
     - serious
     - The start-up cell ``fcoc3_startup`` pulls DRV down whenever DRV is high and the ladder top low, and the sizing holds each of its dead-state pulls at least ten times the opposing leakage at 1.6 V at every corner (least 4.9e6 at sf, 85 °C). The servo bench powers the servo, bias and start-up up from VDD = 0 with every node at zero and starts them once from the dead state itself, and a run that ends dead prints no figure (``doc/fcoc3/servo.md``). The dc bench powers the whole regulator up from zero at every point and sample and prints nothing when the bias ends dead. With the start-up removed the regulator still starts from zero, because DRV starts at VSS, so that planted case is a listed miss and the servo bench's dead-state start is the check that catches it.
     - Run V1 of ``doc/fcoc3/servo.md``, rows servo_start_fast, servo_start_slow and servo_start_dead at 42 points (``signoff/pending`` until the ladder is drawn), ``tests/test_servo.py::test_dead_start_without_startup_prints_no_settle_time`` and ``test_ladder_just_below_the_dead_threshold_prints_nothing``. Rows vout_noload, vout_fullload and quiescent at 42 points and their ``_mc`` rows over 180 runs on the schematic (run W1 of ``doc/fcoc3/regulator.md``; in ``signoff/pending`` until the core is laid out), ``tests/test_regulator.py::test_regulator_without_startup_prints_no_figure`` (listed miss).
   * - DR9
     - With the tap order taken from the specification, swapped V_low and V_high give negative segment lengths. The sizing stops, no netlist is written and the proof compares nothing, which the sign-off counts as no catch.
     - moderate
     - ``fcoc.sizing.ladder`` sorts the ratios and gives each tap the name of the section that reads it. The wiring of sections to taps comes with the core, and ``fcoc proof`` is not built.
     - ``tests/test_ladder.py::test_order_of_specification_never_reaches_lengths`` and ``test_swapped_names_move_the_map_not_the_lengths``. The fault against ``fcoc proof`` comes with step 3 (``fcoc3:faults:threshold_swap`` and ``proof:thresholds`` in ``signoff/pending``).
   * - DR10
     - No bench had a short form. With every bench at 30 corner points, the dc bench also at 180 mismatch points and the faults re-running rows, CI would not end within 60 minutes on 2 cores.
     - serious
     - The trip bench is one dc sweep of 33 points in 2.5 mV steps from a first guess. The block bench runs its five transients in one ngspice process, so the extracted block is expanded once a point. The other benches are not built.
     - ``doc/ci-budget.md``, measured on 8 cores and under ``taskset -c 0,1``, for both block benches and the fault ``gate_p_capacitor``. The short forms of the other benches come with them in steps 2c and 3.
   * - DR11
     - With 0.1 V of headroom below VDD, Mn,A comes out 3000 µm to 6000 µm wide, and three separate deep n-well islands with their spacings take over half of the 20,000 µm² area.
     - moderate
     - Each block's Mn is drawn as rows in one isolated p-well. ``report.json`` gives the quiescent current at every temperature and resistor corner (3.82 µA at low resistance and 85 °C), and ``area.json`` the core area. Mn,A in 7 µm fingers is 826 µm wide. The shared well across the blocks comes with the core.
     - ``tests/test_sizing.py::test_design_rules_hold`` holds the highest predicted quiescent current within 4 µA. The area row comes with the core layout of step 4 (``fcoc3:spec:area`` in ``signoff/pending``).
   * - DR12
     - One ngspice process per pair of L and Vbs over 30 tables would load the models thousands of times, and a fine grid gives tens of MB a table.
     - moderate
     - ``fcoc tables`` runs 45 processes, one per device, finger width, corner and temperature. Each loads the models once and solves all 48 pairs of L and body bias as separate instances on one gate and drain sweep. A table is 1.3 MB.
     - ``tests/test_tables.py::test_one_model_load_per_table`` on the deck. The 45 runs took 7 s on 8 cores and 18 s under ``taskset -c 0,1`` in the runs of ``doc/ci-budget.md``, once their decks included the model files instead of the library.
   * - DR13
     - The charge loop cannot be made linear and damped down to zero load. Near zero load the ripple is set by the comparator's gm over the gate capacitance of Mn,A as the gate follows the load through zero. The refuted part is the small-signal limit on the tail (at most 43 nA for 45° at 0.2 µA), because the ripple fell as the tail rose.
     - serious, partly refuted
     - Light load is designed on gm/C_gate. Mn is drawn in 7 µm fingers (DR16), and charge A's tail is raised until the least gm over the largest capacitance on ``gate_n`` reaches 3.3e6 /s (runs T1 to T4 put 10 mV near 3.0e6 /s). Blocks B and C pay for it with one-finger adaptive tails and, for C, a one-unit charge tail. A capacitor on ``gate_n`` holds 45° of margin from I_nl = 15 µA to 20 µA at every corner. A gate drive that grows with the error (class AB) is not built. Run E1 gives at most 9.30 mV of ripple (tt_res_high, 85 °C, 1.6 V) against 25.3 mV before.
     - ``benches/block_transient.sp`` on the extracted ``fcoc3_block_a`` at the 42 points of ``signoff/fcoc3.toml``, rows block_ripple, block_line_0ua, block_line_200na, block_line_20ua, block_sink_peak and block_sink_settle. ``tests/test_sizing.py::test_rule_gm_over_gate_just_past`` and ``test_rule_phase_margin_just_past``, and ``tests/test_charge_loop_ac.py`` (model against an ac run of the schematic at 5, 15 and 20 µA). The loop runs of ``fcoc proof`` come with step 3 (``proof:thresholds`` in ``signoff/pending``).
   * - DR14
     - The discharge stage cannot slew fast enough for the sink row. ``gate_p`` rests at VDD and must fall about 1.2 V, so 10 µA pushed into block A as a step lifts VOUT above 1.2 V.
     - serious
     - A clamp (XR1 to XR3, each pfet in a well tied to its source) holds ``gate_p`` 0.18 V to 0.21 V above VOUT at rest (run D6), and an adaptive tail (XDA) makes the pull-down grow with the overdrive. The capacitor on ``gate_p`` is three fingers, set from the block bench (runs D2 to D4). Run E1 gives a peak of at most 1.171 V (tt_res_high, −40 °C, 1.8 V) against 1.272 V before.
     - ``benches/block_transient.sp`` on the extracted ``fcoc3_block_a`` at the 42 points of ``signoff/fcoc3.toml``, rows block_sink_peak and block_sink_settle, ``tests/test_sizing.py::test_rule_rest_level_just_past_either_end`` and ``test_rule_leakage_just_past``, and ``tests/test_block_trip.py::test_predicted_gate_p_rest_matches_the_operating_point``. The inject bench on ``fcoc3`` comes with step 3 (``fcoc3:spec:sink`` in ``signoff/pending``).
   * - DR15
     - The CI budget left out the proof and assumed 8 cores. A deck that loads the models through the ngspice library spends 13 s before any analysis, so a proof of several hundred such runs would cost minutes of all cores in loading alone.
     - serious
     - The budget is planned and measured on 2 cores (60 minutes), with 20 minutes the target on 8. Every deck of the tool and its tests includes the models as the sign-off's decks do (``fcoc.kit.model_lines``), which loads them in about 0.2 s against about 4 s through the library. The proof, which is not built, is to run one ngspice process per corner that loops over loads, loops and seeds.
     - ``tests/test_kit.py`` (a deck with a ``.lib`` line or without the includes is refused) and ``doc/ci-budget.md``, measured on 8 cores and under ``taskset -c 0,1``.
   * - DR16
     - Widening the output fingers late undoes the damping designed on 2 µm fingers, because the nfet_01v8 model is binned by width. Mn,A and its gate capacitance would shrink 2 to 3 times and every loop figure would move after the ripple rows were met.
     - serious
     - Mn is drawn in 7 µm fingers and every other device in 2 µm fingers. The tables are swept at both nfet widths, the sizing refuses a width without tables, and the blocks were re-sized and redrawn at 7 µm before their loops were designed.
     - ``benches/block_transient.sp`` on the extracted ``fcoc3_block_a`` at the 42 points of ``signoff/fcoc3.toml``, all six block rows, ``tests/test_tables.py::test_undrawn_width_fails``, ``test_missing_width_fails``, ``test_meta_width_differs_from_name_fails`` and ``test_wide_finger_is_denser_when_cold``, and ``tests/test_sizing.py::test_sizing_refuses_an_undrawn_finger_width``.
   * - DR17
     - A start-up pull-up that is always on but weak in operation must be long and slow. Holding it to 1 % of the ladder current takes about 36 long pfet_01v8 in series with some 12 pF of gate, and the start-up acts only after about 0.6 ms.
     - moderate
     - The pull-up is a pfet at L = 0.5 µm in series with a pfet switch. A copy of the bias current (XU5) opens the switch and, through XU4, holds the pull-down's gate low once the bias runs, so the path draws leakage alone in operation (5.2 pA predicted at worst, against 1.84 nA, 1 % of the least ladder current). From the dead state the tap settles within 10.8 µs to 22.5 µs at every point.
     - ``tests/test_servo_sizing.py::test_rule_startup_pull_just_past``, ``test_startup_pull_just_past``, ``test_startup_running_draw_just_past`` and ``test_dead_state_pull_against_ngspice``, and row servo_start_dead in run V1 of ``doc/fcoc3/servo.md``. Power-up at ss, −40 °C, 1.6 V and at ff, 85 °C, 1.8 V in ``fcoc proof`` and the startup bench come with step 3 (``proof:thresholds`` and ``stretch:startup`` in ``signoff/pending``).
   * - DR18
     - A common-gate nfet stacked on the input pair has no headroom at sf, −40 °C and 1.6 V: DRV sits at 0.569 V and the tail at 0.42 V to 0.43 V, which leaves 131 mV to 138 mV for two devices against 161 mV.
     - serious
     - The buffer is stacked on both drains of the pair, and the stack was made taller. The pair is L = 4 µm with two fingers, so its tail sits lower, and the mirror load is L = 1 µm, so its diode rests above DRV. The buffer's gate is a diode on the tail node, which tracks the tail over corners, and ``fcoc.sizing.servo.cascode_search`` takes the fewest buffer fingers (ten) that hold every device of the servo at 4 VT at 1.6 V at all 90 points. The least room is 126.3 mV against 123.4 mV (the input pair at fs, 85 °C, high resistance), and the VSET-side buffer keeps 104.9 mV against 80.4 mV at sf, −40 °C, low resistance (N25).
     - ``tests/test_servo_sizing.py::test_servo_headroom_just_past`` (the buffer held at its fingers, the rule just above and below the least room) and ``test_buffer_is_the_fewest_fingers_that_hold_the_headroom``; the servo rows at 42 points in run V2 of ``doc/fcoc3/servo.md``.
   * - DR19
     - A loop-break phase margin does not show the servo stable, because the tail is a copy of Mdrv; with the buffer's gm equal to the pair's, the closed loop peaks by 4.4 dB near 0.79 MHz at ss, −40 °C while the loop-break run reads about 90°.
     - serious
     - The sizing holds the closed loop from VSET to the tap at 0.5 dB and the loop-break margin at 55° at every point, from a small-signal network with the real tail copy, and grows the compensation capacitor (42 µm) until both hold. The buffer carries the pair's own current, so its gm is not larger. The inner loop through the buffer still peaked by up to 1.6 dB near 0.8 MHz at 85 °C on the extracted cells, which the model does not show, and a gate capacitor from DRV to VDD (8 fingers at L = 4 µm) damps it. The reviewer's 10 mV VSET step on the schematic overshot by at most 3.2 % and did not ring, and no bench row holds a VSET step yet.
     - ``tests/test_servo_sizing.py::test_servo_peaking_just_past`` and ``test_servo_margin_just_past``; rows servo_peaking (0.72 dB worst) and servo_phase_margin (54.5° least) at 42 points in run V2.
   * - DR20
     - The servo's offset is over its share before the buffer is added (σ = 1.81 mV, 3σ = 5.4 mV against 5 mV), and a one-sided cascode adds a systematic −1.44 mV that moves with VDD.
     - moderate
     - The buffer stands on both drains, so the pair's drains rest at one voltage and the mirror's two drains are the only difference left (systematic error within 0.1 mV at every point). The buffer adds no current source in the differential path: its gate diode's current enters the common tail node. The offset rule counts the pair and the mirror load and sizes the load (nine fingers at L = 1 µm). The measured σ is larger than the rule's (N17).
     - ``tests/test_servo_sizing.py::test_offset_share_just_past`` and ``test_offset_share_that_cannot_be_met``; the stretch row servo_tap_error_mc over 30 samples (run V2).
   * - DR21
     - The 10 mV tap row passes on the schematic only because the netlists carry no drain junctions; Mdrv's drain junction alone adds about 2 mV at sf, −40 °C.
     - moderate
     - ``fcoc.netlist.instance`` writes ``ad``, ``as``, ``pd`` and ``ps`` for every transistor, each finger's share of the diffusion as ``fcoc.layout.primitives.transistor`` draws it, with the gate edge in the perimeter as the kit's ``permod = 1`` expects. The sizing's model carries the same junctions. The schematic's tap step is 3.20 mV to 4.90 mV (run V3) and the extracted cells' 3.70 mV to 5.48 mV (run V2), against 7 mV and 10 mV.
     - ``tests/test_network.py::test_junction_areas_fill_the_drawn_diffusion`` and ``test_junctions_of_one_and_two_fingers_by_hand``, ``tests/test_netlist.py::test_every_transistor_carries_its_drawn_junctions``; rows servo_tap_step and servo_tap_step_aim in runs V2 and V3.
   * - R1
     - The discharge loop of block A can oscillate, and a constant injected current from an operating point would hide it. The case held. Block A alone on 30 pF with 10 µA pushed in as a step runs into a limit cycle of 285 mV peak to peak at tt and 27 °C (run I of ``doc/fcoc3/sizing.md``).
     - serious
     - A MOS capacitor from ``gate_p`` to VDD in every block, three fingers at L = 4 µm since the clamp and adaptive tail of DR14, set from the block bench. The small-signal margin at 10 µA sunk is 12.4° (N2). One finger rings by up to 154 mV (run F1) and is planted as the fault ``gate_p_capacitor``.
     - Row block_sink_settle at 42 points, the fault ``gate_p_capacitor`` against it (run F1), ``tests/test_block_stability.py::test_injected_current_settles`` and ``test_without_the_capacitor_the_loop_cycles``, and ``tests/test_discharge_loop_ac.py``. The inject bench's step on ``fcoc3`` comes with step 3 (``fcoc3:spec:sink`` in ``signoff/pending``).
   * - R2
     - Every bias current follows the ladder resistor, whose corners were never sized or simulated. The case held. The model's resistor corners and temperature coefficient move the ladder current, and every bias copy with it, from 0.37 µA to 0.68 µA.
     - moderate
     - The sizing predicts the ladder current, each reference and the servo's tail at the three resistor corners, every process corner, temperature and supply, from the copies' own drain voltages (``doc/fcoc3/servo.md``), and the quiescent prediction takes the servo's tail from it. ``signoff/fcoc3.toml`` adds tt corners with high and with low resistance and capacitance, so every row is held there too. ngspice drops the xhigh_po model's temperature coefficients, so the benches see the resistor corners but not the temperature spread, which stands on the sizing alone.
     - Rows servo_ladder, servo_reference_a to _c and servo_tail at 42 points in run V1 of ``doc/fcoc3/servo.md`` (54.9 nA to 74.4 nA against a predicted 46.4 nA to 85.4 nA), ``tests/test_servo.py`` (the predicted currents against an operating point of the schematic at tt, 27 °C, 1.6 V) and ``tests/test_ladder.py::test_resistor_corners_move_current_not_ratios``. The proof runs at the resistor corners come with step 3 (``proof:thresholds`` and ``proof:quiescent`` in ``signoff/pending``).
   * - R3
     - Power-up is shown only with a 100 µs ramp, which can start a dead bias loop by coupling through gate capacitances. The case held for the plan.
     - serious
     - The servo bench powers up with a 100 µs and a 100 ms ramp, and starts once from the dead state, which a ramp from zero never reaches because DRV starts at VSS. The start-up's dead-state pulls and running draw are sizing rules. The slowest start is 131.6 µs for the fast ramp, 92.4 ms for the slow one and 22.5 µs from the dead state.
     - Rows servo_start_fast, servo_start_slow and servo_start_dead at 42 points in run V1 of ``doc/fcoc3/servo.md`` (``signoff/pending`` until the ladder is drawn). The 100 ms power-up of the whole regulator at every corner and temperature in ``fcoc proof`` comes with step 3 (``proof:thresholds`` in ``signoff/pending``).
   * - N1
     - The fault ``gate_p_capacitor`` (the capacitor on ``gate_p`` at one finger instead of eight), drawn at random at review, passed every unit test and the block bench, because the only test of the discharge loop still settled at tt. Only the comparison of committed views caught it, and refreshed views would hide it.
     - serious
     - Row block_sink_settle holds the swing of VOUT 30 µs to 40 µs after 10 µA is pushed in at every one of the 42 points, and the fault is a ``[[fault]]`` entry whose patch sets the count to one finger. Run F1 fails the row at 28 of 42 points by up to 154 mV. The peak row alone could not catch it, because one finger lowers the peak (1.139 V).
     - The sign-off's faults check, fault ``gate_p_capacitor`` against ``spec:block_sink_settle``, on every run of ``signoff run signoff/fcoc3.toml``.
   * - N2
     - The discharge loop has 12.4° of small-signal margin at 10 µA sunk (tt, 27 °C, run D5). It rings at about 1.3 MHz for a few microseconds after each step of sunk current. 45° would need more than nine fingers on ``gate_p``, and nine already lift the peak above 1.2 V (run D4).
     - moderate
     - None yet. The capacitor is set from the block bench, and the sizing reports the model's margin without a rule. A fix needs the VOUT side's path through two cascaded mirrors (XD4, XD6, XD7, XD8) shortened, or a drive that grows with the error.
     - ``tests/test_discharge_loop_ac.py::test_ac_margin_meets_the_design_rule``, a listed miss, and row block_sink_settle.
   * - N3
     - The sizing's model of the discharge loop reads 11.6° high at three fingers (24.0° against 12.4° in an ac run at tt, 27 °C), with the crossover 1.3 times too high.
     - moderate
     - None. The model's margin gates nothing since the capacitor came from the bench (N2), and the model's charge loop agrees within 4°.
     - ``tests/test_discharge_loop_ac.py::test_model_matches_the_ac_run``, a listed miss.
   * - N4
     - The adaptive tail's copy gain is 1.3 at tt, 27 °C, not the 0.75 of its W/L ratio, and L = 8 µm lies outside the tables, so the sizing cannot scan it over corners. A gain near 1 with a large share would latch the tail.
     - moderate
     - The sizing takes the measured gain (run D1) for the rest current and the loop model. Over the 15 process and temperature points the gain runs from 1.13 to 1.57, and its product with the share stays between 0.37 and 0.39. The review's dc sweeps up and down show no latch at any corner.
     - ``tests/test_block_trip.py::test_predicted_block_current_matches_the_bench`` (within 10 % at tt, 27 °C) and the stretch row block_current at the 42 points.
   * - N5
     - The clamp diode XR1 with its body at VDD needed more than VOUT when cold, so ``clamp_g`` sat at VSS and ``gate_p`` rested at XR3's Vsg, 0.25 V to 0.32 V above VOUT at −40 °C, outside the sizing's rule, which the model missed.
     - minor
     - XR1 sits in Mp's well at VOUT and XR3 in a well of its own at ``gate_p``, and the sizing models ``clamp_g`` resting at VSS. Run D6 gives 0.18 V to 0.21 V above VOUT at all 15 points.
     - ``tests/test_sizing.py::test_rule_rest_level_just_past_either_end`` and ``tests/test_block_trip.py::test_predicted_gate_p_rest_matches_the_operating_point``.
   * - N6
     - The block bench fed block A an ideal 62.5 nA at every corner, so its resistor-corner points repeated tt. In the regulator the reference follows the ladder and falls to 46 nA at high resistance and −40 °C, which the review showed costs peak and ripple.
     - moderate
     - The bench's reference is a quarter of VSET over one xhigh_po bar of the ladder's resistance, with the model file's temperature coefficients applied in the bench because ngspice drops them from this model.
     - All six block rows at the 42 points, whose worst cases now fall on tt_res_high.
   * - N7
     - ngspice gives the kit's sky130_fd_pr__res_xhigh_po no temperature coefficient, because its resistance is an expression, so any bench with the real ladder shows a ladder current flat over temperature where the model file states about −2.5e-3 /K.
     - moderate
     - The sizing keeps the model file's coefficients, and the block bench applies them to its reference. The core's benches, which will carry the real ladder, must do the same or state the gap.
     - None yet. The dc bench of step 2c brings the ladder into a bench.
   * - N8
     - Mismatch moves the discharge trip by more than the sizing's offset model allows. Over 100 samples the dead band is 46 ± 13 mV at tt, 27 °C, 1.6 V, and one sample at ff, 85 °C, 1.8 V rests with Mn and Mp both on, drawing 2.18 µA in block A. The charge trip spreads by 6.5 mV to 7 mV, against 2.4 mV modelled.
     - serious
     - The review's samples ran on block A's schematic, where every multi-finger device had one finger's mismatch (N15). Run M1 (``signoff sim signoff/fcoc3.toml block --corner tt --samples 30``, on the extracted block A, whose fingers are separate devices) gives a charge trip σ of 3.0 mV and a discharge trip σ of 4.3 mV at tt, 27 °C, 1.6 V, and a dead band of 36.2 ± 4.8 mV with its least sample at 28.8 mV. The sizing allows 4.7 mV for each comparator, 6.7 mV for the difference. The samples at ff, 85 °C, 1.8 V were not run again. The matching coefficients were not fitted to the kit.
     - Run M1 (30 samples, not a row). The stretch rows block_sink_peak_mc and block_ripple_mc (30 samples at tt, −40 °C, 1.8 V), and the quiescent_mc row of step 2c (``fcoc3:spec:quiescent_mc`` in ``signoff/pending``).
   * - N9
     - The peak under mismatch comes close to 1.2 V. The review found up to 1.198 V on the schematic over 30 samples at ss, 85 °C, 1.8 V on an earlier design, and run E1 gives up to 1.186 V extracted at tt, −40 °C, 1.8 V.
     - serious
     - None beyond N8. The sink row of the regulator holds no mismatch samples, so the stretch row is the only figure.
     - The stretch row block_sink_peak_mc.
   * - N10
     - The predicted quiescent current once left 12 nA to the 4 µA row, less than block A's own spread under mismatch (σ of 100 nA to 125 nA at 85 °C).
     - moderate
     - The charge tail was cut from 14 to 12 units once the clamp's wells lowered the ripple, which leaves 180 nA (3.82 µA predicted). That is still under 3σ of block A's spread at 85 °C.
     - ``tests/test_sizing.py::test_design_rules_hold``, and the quiescent rows of step 2c (``fcoc3:spec:quiescent`` and ``fcoc3:spec:quiescent_mc`` in ``signoff/pending``).
   * - N11
     - VOUT overshoots when a short or overload is released. Held at 0 V for 5 µs and released, block A lifts VOUT to 1.28 V to 1.59 V for up to 0.9 µs, because ``gate_n`` has risen to VDD and coupling lifts it 0.24 V to 0.29 V above VDD.
     - moderate
     - None yet. No row of the specification covers it. A clamp of ``gate_n`` to about one Vgs above VOUT would hold it.
     - None yet.
   * - N12
     - Block A alone drops VOUT by 151 mV to 193 mV on a 0 to 20 µA step in 100 ns, and blocks B and C, which must catch it, had their tails cut to pay for charge A.
     - moderate
     - None on the block. The step bench on the whole regulator judges it.
     - The stretch row step_undershoot with the step bench of step 3 (``stretch:step_undershoot`` in ``signoff/pending``).
   * - N13
     - Mp,A leaks close to its rule at ff, 85 °C. At the real rest it passed 5.8 nA against the 6.25 nA limit (a tenth of the clamp's bias), and 13.1 nA with VOUT forced to 1.00 V.
     - minor
     - With the clamp's wells, run D6 gives at most 3.3 nA at ff, 85 °C, and the sizing predicts 5.6 nA as its bound. The charge loop supplies the leakage, so no row moves.
     - ``tests/test_sizing.py::test_rule_leakage_just_past``.
   * - N14
     - XC4, the charge load's output device, keeps only 42 mV to 70 mV of Vds at −40 °C and 1.6 V with 15 µA to 40 µA of load, below the 4 VT rule, because ``gate_n`` sits at 1.53 V to 1.56 V.
     - minor
     - None yet. VOUT at 20 µA is still 0.966 V, so the rows hold. The headroom rule checks the input pair and tail, and not the load's output device near full load.
     - None yet.
   * - N15
     - ``fcoc netlist`` wrote the fingers of each kit device as ``m=N`` alone. The kit scales a device's mismatch by ``1/sqrt(l·w·mult)``, and ``m=`` leaves ``mult`` at one, so on the schematic every multi-finger device had the mismatch of one finger. The servo's tap error spread with a σ of 4.74 mV over 30 samples, three times the predicted 1.66 mV. Figures of mismatch on a block's schematic, N8's among them, are affected the same way.
     - serious
     - ``fcoc.netlist.instance`` writes ``mult=N m=N``. With it the schematic gives a σ of 2.19 mV, and the extracted servo, whose fingers are separate devices, 1.99 mV (run V1 of ``doc/fcoc3/servo.md``). LVS is unchanged. N8's figures, measured again on the extracted block A, lie within the sizing's allowance.
     - ``tests/test_servo.py`` and the stretch row servo_tap_error_mc (−4.82 mV to 3.53 mV over 30 samples in run V1).
   * - N16
     - A VDD step moves every threshold through the servo's Miller capacitor. DRV must follow VDD to hold Mdrv's current, and the capacitor carries the step into the ladder top, which only the ladder's 4.3 MΩ and the servo's 62.5 nA tail pull back. In run U1 of ``doc/fcoc3/servo.md`` a step from 1.6 V to 1.8 V in 1 µs lifts the V_low,A tap from 0.980 V to 1.128 V, and the step back lowers it to 0.829 V, at tt and 27 °C. The line row allows 40 mV of VOUT.
     - serious
     - The servo is compensated through a current buffer, as the plan now asks (DR18 to DR21), with a tail of six units and two gate capacitors that let DRV follow VDD (``doc/fcoc3/servo.md``). The V_low,A tap moves by 3.70 mV to 5.48 mV at the 42 points on the extracted servo, bias and start-up (run V2), and one step moves VOUT on the regulator's schematic by 7.92 mV at no load and 12.68 mV at 20 µA at tt, 27 °C, and by 7.23 mV and 15.49 mV at tt_res_high, 85 °C (run W3 of ``doc/fcoc3/regulator.md``).
     - Rows servo_tap_step and servo_tap_step_aim at 42 points (runs V2 and V3), ``tests/test_servo.py::test_model_tap_step_matches_the_bench`` and ``test_step_left_off_prints_no_tap_step``, and the line row on the regulator's schematic at 42 points (run W3, 15.49 mV at most; ``fcoc3:spec:line`` in ``signoff/pending`` until the core is laid out).
   * - N17
     - The servo's offset exceeds what the sizing allows for it. With the buffer, 30 samples at tt, 27 °C, 1.6 V give σ = 1.92 mV on the extracted cells (run V2) and 2.30 mV on the schematic (run V3), against the predicted 1.63 mV, so 3σ is 5.8 mV to 6.9 mV against the 5 mV that the sizing keeps for the random part. The reviewer of the buffered servo found 2.1 mV to 2.3 mV at eight corners, the mirror alone giving 1.66 mV and the pair alone 1.36 mV.
     - moderate
     - None yet. The tap error with its spread stays within the 10 mV share (−4.69 mV to 2.81 mV in run V2), so the row holds. The sizing's matching coefficients are those of the block comparators and are not fitted to the kit's mismatch of a pfet at L = 1 µm or an nfet at L = 4 µm (N8). A longer or larger mirror load lowers the mirror's pole, which costs peaking (1.4 dB with 16 fingers at L = 2 µm in a trial on the schematic of an earlier sizing), and narrows the tap-side buffer's headroom.
     - The stretch row servo_tap_error_mc (30 samples at tt, 27 °C, 1.6 V) and the window rows over mismatch of step 2c (``fcoc3:spec:vout_noload_mc`` and ``fcoc3:spec:vout_fullload_mc`` in ``signoff/pending``).
   * - N18
     - ngspice drops tc1 and tc2 of sky130_fd_pr__res_xhigh_po, because the model's resistance depends on its own voltage and ngspice makes it a behavioural source. The ladder draws 0.2501 µA at −40 °C, 27 °C and 85 °C alike, so no bench sees the temperature spread of the ladder current, the references or the quiescent current. A plain resistor with the same model card and a constant value gives 0.853 µA and 1.161 µA at −40 °C and 85 °C per µA at 27 °C.
     - moderate
     - None in the benches, which simulate the kit's models as the sign-off loads them. The sizing predicts every bias current and the quiescent current with the temperature coefficients (0.184 µA to 0.338 µA of ladder current), and the block bench applies them to its own reference. The reviewer folded 1 + tc1·ΔT + tc2·ΔT² into the sheet parameter at each temperature and then found 0.184 µA to 0.338 µA of ladder current and 46.4 nA to 85.4 nA of reference, as predicted.
     - Rows servo_ladder, servo_reference_a to _c and servo_tail (run V1, 0.217 µA to 0.294 µA over the resistor corners only), and the quiescent rows of step 2c, which hold the predicted 3.87 µA at low resistance and 85 °C against 4 µA. ``doc/fcoc3/regulator.md`` (Ladder temperature coefficient) gives the ladder current, each reference, the servo tail and the quiescent current that the sizing predicts at −40 °C and 85 °C: the ladder moves by −15 % and +16 %, and the benches read the quiescent current at 85 °C about 0.45 µA low.
   * - N19
     - The schematic netlists carry no drain and source areas, so a schematic run has no junction capacitance or leakage. With 0.29 µm of diffusion on each side, 20 fF on the five other taps, 50 fF on the ladder top and 30 fF on DRV, the reviewer's least servo margin fell from 60.2° to 55.2°, and to 52.1° with the MIM at its low corner.
     - minor
     - The servo bench runs on the extracted servo, bias and start-up, which carry their areas and wiring, with the tap loads of ``design.json`` on the ladder's taps. Run V1's least margin is 61.7° at tt_res_low, −40 °C, 1.8 V. The MIM corners move with the resistor corners in the sign-off.
     - Row servo_phase_margin at 42 points (run V1).
   * - N20
     - A start from the dead state sends a burst into the blocks. While XU1 pulls DRV to VSS at full supply every copy turns fully on, and for 0.1 µs to 0.25 µs each IBN output carries up to 89 µA and VDD supplies up to 480 µA. Ramps from zero show no burst (IBN at most 0.1 µA).
     - minor
     - None yet. The block's bias diode takes the burst, and its effect on VOUT is judged by the dc and startup benches on the whole regulator.
     - The dc bench of step 2c and the startup bench of step 3 (``stretch:startup`` in ``signoff/pending``).
   * - N21
     - Under mismatch the references spread beyond the predicted range: about 43 nA to 90 nA over the reviewer's corners and samples, against 46.4 nA to 85.4 nA predicted at the corners.
     - minor
     - The rows hold the predicted range widened by 10 % at the 42 points, which mismatch does not enter. The reference spread under mismatch reaches the blocks' tails, and the quiescent row over mismatch judges its effect.
     - The quiescent row over mismatch of step 2c (``fcoc3:spec:quiescent_mc`` in ``signoff/pending``).
   * - N22
     - Numerical traps in the servo's runs. A plain operating point converged to a false solution in 4 of 90 cases (the ladder at −1.5 mA at fs, 27 °C, 1.6 V in the sign-off), where the xhigh_po bars' voltage coefficient makes their resistance negative. At the default reltol a step across the moment the servo takes the ladder top over can settle on such a solution, and IBN drifts after a dead-state start.
     - moderate
     - The servo bench integrates with gear at reltol = 1e-4, and guesses every tap, bar node, diode and inner node of the servo and start-up from the end of the 100 µs ramp before its operating point, which it checks against the ramp's ladder current before it prints a margin. The dc and tri benches add trtol = 1, without which the power-up of the whole regulator jumped to a false solution in 2 of 600 mismatch samples, and both start from a power-up, because an operating point of the whole regulator found false solutions and needed gmin stepping at −40 °C.
     - ``tests/test_servo.py::test_op_just_outside_the_ramp_current_prints_no_margin`` and row servo_phase_margin at 42 points (run V1).
   * - N23
     - The block bench reads block A's ripple with time steps of 1 µs, which cut the short dip after the load turns up from zero. On the regulator's triangle, 1 µs steps read the ripple 4 % to 5 % low against steps of 0.2 µs or less, which agree within 0.8 % of 0.05 µs at 24 points.
     - minor
     - ``benches/tri.sp`` takes steps of at most 0.2 µs. ``benches/block_transient.sp`` keeps 1 µs, so its figures (9.30 mV worst in run E1 against 20 mV) may read about 5 % low. The block rows hold with room either way.
     - Row ripple at 42 points (run W1 of ``doc/fcoc3/regulator.md``, 7.46 mV worst) and ``tests/test_regulator.py`` (the ripple against the waveform's own minimum and maximum).
   * - N24
     - The sizing's model of the tap step reads the extracted bench from about 30 % low to 50 % high. At tt, 27 °C on the schematic it gives −2.88 mV where the bench gives −4.10 mV, and at sf, −40 °C it predicts 8.58 mV (high resistance) where the extracted cells move by at most 5.48 mV anywhere. The difference of the currents through XS12 and through DRV's still capacitance is small, so small errors in either move the figure by a large share.
     - minor
     - The sizing holds the row's 10 mV on the model, and the bench's stretch row holds the 7 mV aim on the schematic and the extracted cells. The model's estimate of the DRV wiring (75.5 fF) is read from one extraction and will change with the core's routing.
     - ``tests/test_servo.py::test_model_tap_step_matches_the_bench`` and ``test_doubled_feedforward_or_swapped_sense_lie_outside_the_tolerance``; ``tests/test_servo_sizing.py::test_tap_step_just_past``.
   * - N25
     - The input pair and the VSET-side buffer share a stack with little room. The pair's Vds is the gate diode's Vgs less the buffer's, about 4.1 kT/q at 85 °C at every corner (126 mV against 123 mV), and with the kit's mismatch on it fell below 4 kT/q in 6 of 30 samples at tt, 85 °C, 1.6 V and 8 of 30 at fs (3.92 kT/q least). The buffer keeps 5.2 kT/q at sf, −40 °C, 1.6 V and 4.12 kT/q in the worst sample.
     - moderate
     - None yet. The headroom rule holds at every corner without mismatch, and every servo row holds. A taller stack (a larger Vgs on the pair or a wider Mdrv) would let the sizing add a mismatch allowance to the rule.
     - ``tests/test_servo_sizing.py::test_servo_headroom_just_past``; the servo rows at 42 points (run V2).
   * - N26
     - The closed loop's damping near 0.75 MHz rests on the bias loop: with the tail's gate frozen at its operating value, the bump from VSET to the tap became a 21.8 dB peak at 0.79 MHz on the schematic. No figure holds the bias loop's own margin.
     - moderate
     - None yet. The closed-loop rows hold with the real tail copy, and run V2 runs the present cell extracted (0.72 dB of peaking at most). A margin of the bias loop broken at the gates of XS5 and XS11 is not built.
     - Row servo_peaking at 42 points (run V2).
   * - N27
     - DRV's gate capacitor XS13 is not free in a supply step. It adds 0.26 mV to 0.56 mV to the tap step at every point on the schematic and costs 1.7° to 2.9° of loop-break margin.
     - minor
     - The netlist's comment and ``doc/fcoc3/servo.md`` say so, and the tap step with XS13 holds 7 mV on the schematic and 10 mV on the extracted cells.
     - Rows servo_tap_step and servo_tap_step_aim (runs V2 and V3).
   * - N28
     - The mirror's gate capacitor XS12 does little on the schematic, where DRV has little wiring: it lowers the tap step by 1.19 mV at sf, −40 °C, 1.6 V and raises it by 0.27 mV at tt_res_low, 27 °C, 1.8 V.
     - minor
     - It is sized for the extracted cells, where DRV carries about 76 fF of wiring, and there the tap step fell from 13.1 mV (five tail units, no gate capacitor, run X1) to at most 5.48 mV with it, the six units, XS13 and XS14 (run V2). Its share of that fall alone was not measured on the final cells.
     - Row servo_tap_step (runs V2 and V3).
   * - N29
     - The six-unit tail uses most of the remaining current budget. The sizing predicts 2.88 µA at tt, 27 °C against the 2.5 µA target and 3.87 µA at low resistance and 85 °C against the 4 µA row. The reviewer's dc bench read 3.42 µA at tt_res_low, 85 °C, 1.8 V and up to 3.54 µA over 16 samples, and adding the temperature spread of the ladder that ngspice drops (N18) brings that near 4.0 µA.
     - moderate
     - None yet. Five units with the same capacitors held the tap step at 7.6 mV but peaked by 0.91 dB at tt_res_low, −40 °C, 1.8 V on the extracted cells (run X1), and the sizing's model refused them at 10.0 mV with a larger DRV capacitor. The quiescent rows on the regulator's schematic judge the figure at every point and sample.
     - The quiescent rows of step 2c (``fcoc3:spec:quiescent`` and ``fcoc3:spec:quiescent_mc`` in ``signoff/pending``) and the sizing's budget rule.
   * - N30
     - The servo bench's 100 ms ramp landed on one of the xhigh_po model's false solutions at fs, −40 °C, 1.6 V (the tap at −42.6 V) with the default time step and with 1 ms steps, under the sign-off's start-up file, while the same deck without ``ngbehavior=hsa`` did not.
     - minor
     - The ramp takes steps of at most 0.5 ms, and the bench prints no figure of a run that ends off the rails, so the row's item reports the missing value instead of a wrong one.
     - Row servo_start_slow at 42 points (run V2).
   * - N31
     - With 10 µA pushed into VOUT the comparators' inputs kick the ladder's taps by up to 40 mV within a microsecond. The buffered servo with its six-unit tail rectified the kicks on its own tap into an offset, and the regulator cycled by 0.1 V to 0.23 V peak to peak at 38 of 42 points of the sink row (between 0.90 V and 1.11 V at tt, 27 °C, 1.6 V; run J1 of ``doc/fcoc3/regulator.md``), where the servo of c530dbe settled within 50 µs at every point. At the five points tried, a tail of one or two units settled, and three or more cycled at one point or more. The inject bench found it.
     - serious
     - A gate capacitor on the servo's tap input (XS14, nfet of three fingers at L = 2 µm, about 0.1 pF) filters the kicks. With it the regulator settles within 150 µs at every point and the servo rows hold on the extracted cells (0.72 dB of peaking at most, 5.48 mV of tap step). At ten points at 85 °C it still rings after 50 µs, by up to 40 mV at fs, 85 °C, 1.6 V. 0.2 pF and more peaked the closed loop towards 1 dB on the schematic. The sizing's model does not hold this case; the inject bench does.
     - Row sink at 42 points (run W3, 1.161 V at most, every run settled within its 150 µs window) and ``tests/test_supply_inject.py``.
   * - N32
     - A fault planted in the Python code of a copy of the project would not reach that copy's build. ``.venv/bin/fcoc``, the console script of the editable install, imports the package from the checkout that made the venv. In a copy of ``/work/main`` made with ``cp -a``, the copy's venv Python started outside the copy's root imported ``fcoc.sizing`` from ``/work/main``, as the console script does. A fault such as ``threshold_swap`` would then leave the copy's design unchanged. No fault was run through the console script to show it.
     - moderate
     - The Makefile runs ``python -m fcoc.cli`` from the project's root, which puts the working tree ahead of the install on the import path. In a copy made with ``cp -a`` and patched with ``tests/faults/threshold_swap.patch``, ``make all`` and ``make proof`` then sized the swapped wiring and failed on block A's taps, thresholds, order and dead band.
     - The sign-off's ``threshold_swap`` fault (``make proof``, which must print "threshold").
   * - N33
     - With the regulator at 2 µA the servo's closed loop from VSET to the tap peaks by up to 1.875 dB at tt, −40 °C, res low, 1.8 V, and by more than 1 dB at 10 of the 42 points, against the 1 dB of the plan. The sign-off's servo bench loads the taps with fixed capacitors and reads 0.72 dB at most. At the worst point the peaking is 0.37 dB at no load and 0.12 dB at 20 µA, so it follows block A's charge loop at 2 µA, which keeps 24° to 30° there.
     - moderate
     - None yet. The servo bench's rows stand as they are, and the miss is printed by the proof and keeps ``proof:loops`` open in ``signoff/pending``.
     - ``fcoc proof`` loops section, ``peaking_servo_db`` at 42 points (run P1 of ``doc/fcoc3/proof.md``), and the listed miss ``tests/test_proof_loops.py::test_servo_peaking_within_1_db``.
   * - N34
     - With VSET at 0 V as VDD ramps to 1.8 V in 100 µs, VOUT swings from 0.51 V to 1.42 V and VDD draws 91 µA at tt, 27 °C.
     - moderate
     - None. VSET must be present as VDD rises.
     - None.
