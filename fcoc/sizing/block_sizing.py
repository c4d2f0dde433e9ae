import math

import numpy as np

from ..devices import table, worst
from ..kit import FINGER, PASS_N_FINGER, RES_CORNERS, TEMPERATURES
from . import ladder as ladder_module
from .rules import SizingError

BOLTZMANN_Q = 8.617e-5

# margins and stated choices
LADDER_CURRENT = 0.25e-6
UNIT_DIVIDER = 4                 # block reference is 1/4 of the ladder current
GATE_HEADROOM = 0.05             # charge output reaches VDD minus this
REGULATION_ERROR = 0.01          # VOUT below V_low when loaded
SINK_GATE = 0.10                 # discharge output falls to VSS plus this
MN_MARGIN = 1.25
MP_MARGIN = 1.5
SLEW = 0.2e6                     # supply step, V/s
CGD_SHARE = 1 / 3
HEADROOM_VT = 4
DEAD_BAND_SHARE = 0.5            # 3 sigma of the offset difference within this share
AVT_N = 3.4e-3                   # V um
AVT_P = 5.9e-3
INPUT_L = 2.0
LOAD_L = 0.5
MIRROR_L = 2.0
PASS_L = 0.15
COMPENSATION_L = 4.0
MAX_TAIL_UNITS = 24
LOAD_DENSITY = 18e-9             # comparator loads, A/um
CAP_L = 4.0                      # MOS capacitors on gate_n and gate_p

# charge loop: runs T1 to T4 of doc/fcoc3/light-load.md put 10 mV of ripple near 3.0e6 /s of
# least gm over the gate node's capacitance; the rest covers extraction and mismatch
GM_OVER_GATE = 3.3e6
PHASE_MARGIN = 45.0
I_NL = 15e-6                     # above this load every charge loop is linear
MAX_CAP_FINGERS = 40

# discharge clamp: a pfet diode from VOUT biased by a reference copy sets the rest level of gate_p
CLAMP_DIODE_L = 1.0
CLAMP_DIODE_FINGERS = {"a": 4}   # blocks B and C take three at half the bias
CLAMP_DIODE_FINGERS_OUTER = 3
CLAMP_L = 4.0                    # in block A sixteen times the diode's density lifts the rest by 2.8 nVT
CLAMP_BIAS_L = {"a": 2.0}        # other blocks take half a unit at 4 um
CLAMP_BIAS_L_OUTER = 4.0
REST_ABOVE = 0.25                # gate_p rests at most this far above VOUT
MP_REST_SHARE = 0.1              # Mp passes at most this share of the pre-load at rest
MN_LEAK_SHARE = 0.1              # Mn at the comparator's low rail, against the pre-load
ADAPT_FINGERS = {"a": 3}         # blocks B and C take one finger, a gain of 0.43
ADAPT_FINGERS_OUTER = 1
ADAPT_L = 8.0

# three fingers at 8 um run at 1.3 times the 2 um diode, not at their 0.75 ratio of W/L, because
# the long device's threshold is lower; read from run D1 of doc/fcoc3/light-load.md, since
# L = 8 um lies outside the tables
ADAPT_GAIN_PER_FINGER = 1.3 / 3

# the discharge loop's ac margin at 10 uA sunk stays below 45 degrees at every count that keeps
# the sink peak under 1.2 V, so the count is the block bench's (runs D2 to D4): one finger rings
DISCHARGE_CAP_FINGERS = 3


def thermal_voltage(temperature):
    return BOLTZMANN_Q * (temperature + 273.15)


def current_factor(ladder, corner, temperature):
    return ladder.ladder_current(corner, temperature) / ladder.ladder_current("nom", 27)


def fingers(width):
    return max(1, math.ceil(width / FINGER - 1e-9))


def charge_headroom(nfets, pfets, ladder, vdd, vin, side_current, input_nf, load_nf):
    """Least Vds of the charge pair and of its tail, over every table and resistor corner."""
    nfets, pfets = table.stacked(nfets), table.stacked(pfets)
    places, points = [], []
    for index, nfet in enumerate(nfets.tables):
        key = (nfet.meta["corner"], nfet.meta["temperature"])
        position = next(n for n, p in enumerate(pfets.tables) if (p.meta["corner"], p.meta["temperature"]) == key)
        temperature = nfet.meta["temperature"]
        for res in RES_CORNERS:
            places.append((nfet.meta["corner"], temperature, res))
            points.append((index, position, side_current * current_factor(ladder, res, temperature)))
    which_n, which_p, current = (np.array(column) for column in zip(*points))
    nfet, pfet = nfets.select(which_n), pfets.select(which_p)

    load_density = current / (load_nf * FINGER)
    vsg = pfet.vgs_for(load_density, LOAD_L, 0.9)
    vsg = pfet.vgs_for(load_density, LOAD_L, loops.rounded(np.minimum(np.maximum(vsg, 0.1), 1.8), 3))
    tail = 0.4
    for _ in range(3):
        vgs = nfet.vgs_for(current / (input_nf * FINGER), INPUT_L, 0.3, np.minimum(np.maximum(tail, 0.0), 1.0))
        tail = vin - vgs
    pair = vdd - vsg - tail

    worst_pair = None
    worst_tail = None
    for place, pair_vds, tail_vds in zip(places, pair.tolist(), tail.tolist()):
        margin = HEADROOM_VT * thermal_voltage(place[1])
        if worst_pair is None or pair_vds - margin < worst_pair[0] - worst_pair[1]:
            worst_pair = (pair_vds, margin, place)
        if worst_tail is None or tail_vds - margin < worst_tail[0] - worst_tail[1]:
            worst_tail = (tail_vds, margin, place)
    return worst_pair, worst_tail


def offset_sigma(input_w, input_l, load_w, load_l, gm_ratio, extra=0.0):
    inputs = AVT_N / math.sqrt(input_w * input_l)
    loads = AVT_P / math.sqrt(load_w * load_l) * gm_ratio
    return math.sqrt(inputs ** 2 + loads ** 2 + extra ** 2)




from . import loops, rules  # noqa: E402


def corner_pairs(nfets, pfets, passes):
    for nfet in nfets:
        key = (nfet.meta["corner"], nfet.meta["temperature"])
        pfet = next(p for p in pfets if (p.meta["corner"], p.meta["temperature"]) == key)
        made = next(p for p in passes if (p.meta["corner"], p.meta["temperature"]) == key)
        yield nfet, pfet, made


def charge_points(stacks, spec, factors, vout, sizes, units, unit, loads):
    """Charge loop at every table, resistor corner, supply and load, as (place, loop) pairs."""
    places, points = [], []
    for index, nfet in enumerate(stacks[0].tables):
        temperature = nfet.meta["temperature"]
        for res in ("high", "low"):
            side = units * unit * factors[(res, temperature)] / 2
            for vdd in (spec.vdd_min, spec.vdd_max):
                for load in loads:
                    places.append(f"{nfet.meta['corner']}, {temperature} C, res {res}, {vdd} V, {load * 1e6:g} uA")
                    points.append((index, vdd, load, side))
    which, vdd, load, side = (np.array(column) for column in zip(*points))
    nfet, pfet, made = (stack.select(which) for stack in stacks)
    found = loops.charge_loop(nfet, pfet, made, None, sizes, vdd, vout, load, side).margins()
    return zip(places * (len(found) // len(places)), found)


def capacitor_points(stacks, spec, factors, vout, sizes, units, unit, loads, counts, expected=4):
    """charge_points at each capacitor count in turn, as (count, points).

    The first expected counts are worked out in one batch, from one set of look-ups, and the
    rest four at a time, only as far as the caller reads.
    """
    ends = list(range(expected, len(counts), 4)) + [len(counts)]
    for start, end in zip([0] + ends, ends):
        chosen = counts[start:end]
        batch = dict(sizes, cap_nf=np.array(chosen)[:, None])
        points = list(charge_points(stacks, spec, factors, vout, batch, units, unit, loads))
        size = len(points) // len(chosen)
        for index, count in enumerate(chosen):
            yield count, points[index * size:(index + 1) * size]


def discharge_points(stacks, spec, factors, vout, sizes, units, unit, sunk, gain):
    places, points = [], []
    for index, nfet in enumerate(stacks[0].tables):
        temperature = nfet.meta["temperature"]
        for res in ("high", "low"):
            # the adaptive tail runs at 1 / (1 - gain / 2) of its own current at balance
            side = units * unit * factors[(res, temperature)] / 2 / (1 - gain / 2)
            for vdd in (spec.vdd_min, spec.vdd_max):
                places.append(f"{nfet.meta['corner']}, {temperature} C, res {res}, {vdd} V")
                points.append((index, vdd, side))
    which, vdd, side = (np.array(column) for column in zip(*points))
    nfet, pfet, _ = (stack.select(which) for stack in stacks)
    return zip(places, loops.discharge_loop(nfet, pfet, sizes, vdd, vout, sunk, side).margins())


def stacks_of(tables):
    """Stacks of the nfet, pfet and pass tables of (nfet, pfet, pass) triples; stacks pass as they are."""
    if all(isinstance(column, table.Stack) for column in tables):
        return tuple(tables)
    return tuple(table.Stack(column) for column in zip(*tables))


def gate_capacitance(tables, sizes, vdd, vout):
    """Largest capacitance on gate_n with Mn just on, over every table."""
    nfets, _, passes = stacks_of(tables)
    w_pass = sizes["pass_nf"] * sizes["pass_finger"]
    gate = vout + 0.5
    total = passes.at("cgg_w", sizes["pass_l"], 0.5, loops.clip(vdd - vout)) * w_pass
    figures = total + nfets.at("cgg_w", sizes["cap_l"], loops.clip(gate), 0.0) * sizes["cap_nf"] * sizes["finger"]
    return max((figure, nfet.meta["corner"], nfet.meta["temperature"])
               for figure, nfet in zip(figures.tolist(), nfets.tables))


def least_gm(tables, sizes, vin, side):
    nfets = stacks_of(tables)[0]
    width = sizes["input_nf"] * sizes["finger"]
    vgs, tail = loops.input_bias(nfets, sizes["input_l"], side, width, vin)
    gm = nfets.at("gm_w", sizes["input_l"], vgs, 0.6, tail) * width
    return min((value, nfet.meta["corner"], nfet.meta["temperature"]) for value, nfet in zip(gm.tolist(), nfets.tables))


def rest_share(nfets, vout, vhigh, tail, width):
    """Greatest share of a discharge tail on its VOUT side with VOUT at rest, over every table."""
    nfets = table.stacked(nfets)
    count = len(nfets)
    high_side, out_side = loops.pair_split(nfets, INPUT_L, np.full(count, vhigh), np.full(count, vout), tail, width)
    shares = out_side / (high_side + out_side)
    return max((float(share), nfet.meta["corner"], nfet.meta["temperature"])
               for share, nfet in zip(shares, nfets.tables))


def off_density(made, length, vgs, vds):
    """Density at vgs, carried below the table's 0 V edge on the subthreshold slope there."""
    if vgs >= 0:
        return made.density(length, loops.clip(vgs), vds)
    zero = made.density(length, 0.0, vds)
    slope = math.log(made.density(length, 0.025, vds) / zero) / 0.025
    return zero * math.exp(slope * vgs)


def clamp_rest(tables, spec, factors, vout, unit, clamp_bias_ratio, diode_fingers, pull_up_units, pass_p_width):
    """Rest level of gate_p and Mp's current there, at every table and resistor corner."""
    rows = []
    for _, pfet, _ in tables:
        temperature = pfet.meta["temperature"]
        for res in ("high", "low"):
            factor = factors[(res, temperature)]
            bias = unit * clamp_bias_ratio * factor
            pull_up = unit * pull_up_units * factor
            diode_width = diode_fingers * FINGER
            vsg_bias = pfet.vgs_for(bias / diode_width, CLAMP_DIODE_L, 0.6)
            vsg_bias = pfet.vgs_for(bias / diode_width, CLAMP_DIODE_L, loops.clip(vsg_bias, 0.05))
            vsg_clamp = pfet.vgs_for(pull_up / FINGER, CLAMP_L, 0.6)

            # when cold the diode needs more than VOUT, so clamp_g rests on XR2 in triode near VSS
            clamp_g = max(vout - vsg_bias, 0.0)
            rest = clamp_g + vsg_clamp
            leak = off_density(pfet, PASS_L, vout - rest, loops.clip(vout)) * pass_p_width
            rows.append({"rest": rest, "clamp_g": clamp_g, "mp_current": leak, "bias": bias,
                         "place": f"{pfet.meta['corner']}, {temperature} C, res {res}"})
    return rows


def load_tables(tables_dir):
    """nfet and pfet tables at the 2 um finger and the pass nfet's, every corner and temperature."""
    return (table.load_all(tables_dir, "nfet", FINGER), table.load_all(tables_dir, "pfet", FINGER),
            table.load_all(tables_dir, "nfet", PASS_N_FINGER))


def corner_stacks(nfets, pfets, passes):
    """Stacks of the nfet, pfet and pass tables, each in the same order of corner and temperature."""
    return stacks_of(list(corner_pairs(nfets, pfets, passes)))


def size(spec, tables_dir, loaded=None, stacks=None):
    """Ladder, blocks and report; loaded and stacks, when given, save reading and stacking the tables again."""
    nfets, pfets, passes = load_tables(tables_dir) if loaded is None else loaded
    tables = list(corner_pairs(nfets, pfets, passes))
    stacks = corner_stacks(nfets, pfets, passes) if stacks is None else stacks
    vdd = spec.vdd_min

    # ladder
    names = spec.block_names
    thresholds = {f"low_{b}": r for b, r in zip(names, spec.low)}
    thresholds.update({f"high_{b}": r for b, r in zip(names, spec.high)})
    try:
        ladder = ladder_module.size(thresholds, spec.vset, LADDER_CURRENT)
    except ladder_module.LadderError as error:
        raise SizingError("ladder", str(error)) from None
    factors = {(res, t): current_factor(ladder, res, t) for res in RES_CORNERS for t in TEMPERATURES}
    least_factor = min(factors.values())
    unit = LADDER_CURRENT / UNIT_DIVIDER

    blocks = {}
    report = {"blocks": {}}
    for index, name in enumerate(names):
        vlow = spec.low[index] * spec.vset
        vhigh = spec.high[index] * spec.vset

        # pass nfet: full load at its own threshold, worst corner by scan
        vout = vlow - REGULATION_ERROR
        vgs = vdd - GATE_HEADROOM - vout
        pick = worst.least_density(passes, PASS_L, round(vgs, 4), round(vdd - vout, 4))
        pass_n_nf = max(1, math.ceil(spec.load_max * MN_MARGIN / pick.value / PASS_N_FINGER - 1e-9))
        mn = {"worst": str(pick), "vgs": round(vgs, 4), "density": pick.value}

        # pass pfet: injected current at its own threshold
        vsg = vhigh + REGULATION_ERROR - SINK_GATE
        pick_p = worst.least_density(pfets, PASS_L, round(vsg, 4), round(vhigh, 4))
        pass_p_nf = fingers(spec.injected * MP_MARGIN / pick_p.value)

        # charge tail, held above three times the gate's Cgd current at the least bias current
        cgd = worst.greatest(passes, lambda t: t.at("cgd_w", PASS_L, vgs, vdd - vout)).value * pass_n_nf * PASS_N_FINGER
        need = cgd * SLEW / CGD_SHARE
        charge_units = 2 if index == 0 else 1
        while charge_units * unit * least_factor < need and charge_units < MAX_TAIL_UNITS:
            charge_units += 1
        rules.cgd(cgd, SLEW, charge_units * unit * least_factor, CGD_SHARE)
        discharge_units = 2
        adapt_fingers = ADAPT_FINGERS.get(name, ADAPT_FINGERS_OUTER)
        adapt_gain = ADAPT_GAIN_PER_FINGER * adapt_fingers

        # input pairs from the dead band (block A) or the window margin (outer blocks)
        if index == 0:
            allowed = (vhigh - vlow) * DEAD_BAND_SHARE / 3 / math.sqrt(2)
        else:
            allowed = min(vlow - spec.window_min, spec.window_max - vhigh) / 3

        # block A's charge loop: gm over the gate node for the ripple, a capacitor to ground for the margin
        loads = [I_NL, math.sqrt(I_NL * spec.load_max), spec.load_max]
        expected = 4
        while True:
            side = charge_units * unit / 2
            load_nf = max(2, math.ceil(side / (LOAD_DENSITY * FINGER)))
            input_nf = 2
            while offset_sigma(input_nf * FINGER, INPUT_L, load_nf * FINGER, LOAD_L, 0.75) > allowed:
                input_nf += 1
                if input_nf > 40:
                    raise SizingError("offset", f"block {name}: no input pair up to 80 um meets {allowed * 1e3:.2f} mV")
            sizes = {"finger": FINGER, "pass_finger": PASS_N_FINGER, "input_nf": input_nf, "input_l": INPUT_L,
                     "load_nf": load_nf, "load_l": LOAD_L, "pass_nf": pass_n_nf, "pass_l": PASS_L,
                     "cap_nf": 0, "cap_l": CAP_L, "load_capacitance": spec.capacitance}
            margin = None
            counts = range(0, MAX_CAP_FINGERS + 1)
            for cap_nf, points in capacitor_points(stacks, spec, factors, vout, sizes, charge_units, unit, loads,
                                                   counts, expected):
                sizes["cap_nf"] = cap_nf
                margin = loops.least_margin(points)
                if margin[1] >= PHASE_MARGIN:
                    break
            rules.phase_margin(margin[1], PHASE_MARGIN, f"block {name} charge loop at {margin[2]}")

            # the next tail unit mostly needs one more capacitor finger, so one batch reaches that far
            expected = sizes["cap_nf"] + 2
            gm_least = least_gm(stacks, sizes, vout, side * least_factor)
            gate_c = gate_capacitance(stacks, sizes, vdd, vout)
            ratio = gm_least[0] / gate_c[0]
            if index > 0 or ratio >= GM_OVER_GATE or charge_units >= MAX_TAIL_UNITS:
                break
            charge_units += 1
        if index == 0:
            rules.gm_over_gate(ratio, GM_OVER_GATE, f"block {name} (gm at {gm_least[1]}, {gm_least[2]} C)")

        # below I_NL the loop counts as nonlinear; find where 45 degrees is first held everywhere
        nonlinear = spec.load_max
        for step in range(40):
            load = I_NL * 0.9 ** (step + 1)
            found = loops.least_margin(charge_points(stacks, spec, factors, vout, sizes, charge_units, unit, [load]))
            if found[1] < PHASE_MARGIN:
                break
            nonlinear = load
        nonlinear = min(nonlinear, I_NL)

        d_side = discharge_units * unit / 2
        d_input_nf = 2
        d_load_nf = max(2, math.ceil(d_side / (6e-9 * FINGER)))
        mirror_sigma = AVT_N / math.sqrt(FINGER * MIRROR_L)
        while offset_sigma(d_input_nf * FINGER, INPUT_L, d_load_nf * FINGER, LOAD_L, 0.75 * math.sqrt(2), mirror_sigma) > allowed:
            d_input_nf += 1
            if d_input_nf > 40:
                raise SizingError("offset", f"block {name}: no discharge pair up to 80 um meets {allowed * 1e3:.2f} mV")

        # headroom at the lowest supply, every corner
        pair, tail = charge_headroom(stacks[0], stacks[1], ladder, vdd, vlow, side, input_nf, load_nf)
        d_pair, d_tail = charge_headroom(stacks[0], stacks[1], ladder, vdd, vhigh, d_side, d_input_nf, d_load_nf)
        headroom = {}
        for stage, (value, need_v, place) in (("charge_input", pair), ("charge_tail", tail),
                                              ("discharge_input", d_pair), ("discharge_tail", d_tail)):
            headroom[stage] = {"vds": round(value, 4), "needed": round(need_v, 4),
                               "at": f"{place[0]}, {place[1]} C, res {place[2]}"}
            rules.headroom(value, need_v, f"block {name} {stage} at {place[0]}, {place[1]} C, res {place[2]}")

        # discharge loop at the injected current, its margin reported only
        d_sizes = {"finger": FINGER, "input_nf": d_input_nf, "input_l": INPUT_L, "load_nf": d_load_nf,
                   "load_l": LOAD_L, "pass_nf": pass_p_nf, "pass_l": PASS_L, "cap_nf": 1, "cap_l": CAP_L,
                   "load_capacitance": spec.capacitance}
        compensation_nf = DISCHARGE_CAP_FINGERS
        d_sizes["cap_nf"] = compensation_nf
        d_margin = loops.least_margin(discharge_points(stacks, spec, factors, vhigh, d_sizes,
                                                       discharge_units, unit, spec.injected, adapt_gain))

        # rest levels: gate_p held near VOUT by the clamp, gate_n by the pre-load it draws
        bias_l = CLAMP_BIAS_L.get(name, CLAMP_BIAS_L_OUTER)
        bias_ratio = MIRROR_L / bias_l
        diode_fingers = CLAMP_DIODE_FINGERS.get(name, CLAMP_DIODE_FINGERS_OUTER)
        rest_out = spec.low[0] * spec.vset
        rests = clamp_rest(tables, spec, factors, rest_out, unit, bias_ratio, diode_fingers, discharge_units / 2,
                           pass_p_nf * FINGER)
        for row in rests:
            rules.rest_level(row["rest"], rest_out, rest_out + REST_ABOVE, f"block {name} gate_p at {row['place']}")
            rules.leakage(row["mp_current"], MP_REST_SHARE * row["bias"], f"block {name} Mp at {row['place']}")
        share = rest_share(stacks[0], rest_out, vhigh, discharge_units * unit * least_factor, d_input_nf * FINGER)
        low_rail = rest_out - 0.55
        leak = worst.greatest(passes, lambda t: off_density(t, PASS_L, low_rail - rest_out, loops.clip(vdd - rest_out)))
        mn_leak = leak.value * pass_n_nf * PASS_N_FINGER
        rules.leakage(mn_leak, MN_LEAK_SHARE * unit * bias_ratio * least_factor,
                      f"block {name} Mn with gate_n at its low rail, {leak.corner}, {leak.temperature} C")

        devices = {
            "bias_diode": {"kind": "nfet", "l": MIRROR_L, "nf": 1},
            "charge_input": {"kind": "nfet", "l": INPUT_L, "nf": input_nf},
            "charge_load": {"kind": "pfet", "l": LOAD_L, "nf": load_nf},
            "charge_tail": {"kind": "nfet", "l": MIRROR_L, "nf": charge_units},
            "charge_compensation": {"kind": "nfet", "l": CAP_L, "nf": max(1, sizes["cap_nf"])},
            "discharge_input": {"kind": "nfet", "l": INPUT_L, "nf": d_input_nf},
            "discharge_load": {"kind": "pfet", "l": LOAD_L, "nf": d_load_nf},
            "discharge_mirror": {"kind": "nfet", "l": MIRROR_L, "nf": max(1, discharge_units // 2)},
            "discharge_tail": {"kind": "nfet", "l": MIRROR_L, "nf": discharge_units},
            "discharge_adapt": {"kind": "nfet", "l": ADAPT_L, "nf": adapt_fingers},
            "clamp_diode": {"kind": "pfet", "l": CLAMP_DIODE_L, "nf": diode_fingers},
            "clamp": {"kind": "pfet", "l": CLAMP_L, "nf": 1},
            "clamp_bias": {"kind": "nfet", "l": bias_l, "nf": 1},
            "pass_n": {"kind": "nfet", "l": PASS_L, "nf": pass_n_nf, "w": PASS_N_FINGER},
            "pass_p": {"kind": "pfet", "l": PASS_L, "nf": pass_p_nf},
            "compensation": {"kind": "pfet", "l": COMPENSATION_L, "nf": compensation_nf},
        }
        for role, device in devices.items():
            try:
                table.check_width(device["kind"], device.get("w", FINGER))
            except table.TableError as error:
                raise SizingError("finger width", f"block {name} {role}: {error}") from None
        blocks[name] = {"vlow": round(vlow, 4), "vhigh": round(vhigh, 4), "bias_na": round(unit * 1e9, 3),
                        "devices": devices}
        worst_rest = max(rests, key=lambda row: row["rest"])
        report["blocks"][name] = {
            "units": {"reference": 1, "charge_tail": charge_units, "discharge_tail": discharge_units,
                      "discharge_outputs": discharge_units, "clamp_bias": bias_ratio},
            "adapt_gain": round(adapt_gain, 4),
            "rest_share": round(share[0], 4), "rest_share_at": f"{share[1]}, {share[2]} C",
            "pass_n": dict(mn, width=pass_n_nf * PASS_N_FINGER, finger=PASS_N_FINGER, margin=MN_MARGIN),
            "pass_p": {"worst": str(pick_p), "vsg": round(vsg, 4), "width": pass_p_nf * FINGER, "margin": MP_MARGIN},
            "charge_loop": {"gm_over_gate": round(ratio, 0), "gm_over_gate_min": GM_OVER_GATE,
                            "gm_least_us": round(gm_least[0] * 1e6, 4), "gm_at": f"{gm_least[1]}, {gm_least[2]} C",
                            "gate_pf": round(gate_c[0] * 1e12, 4), "gate_at": f"{gate_c[1]}, {gate_c[2]} C",
                            "capacitor_fingers": sizes["cap_nf"], "i_nl_ua": I_NL * 1e6,
                            "i_nl_found_ua": round(nonlinear * 1e6, 3),
                            "least_margin_deg": round(margin[1], 2), "least_margin_at": margin[2],
                            "crossover_hz": round(margin[0], 0)},
            "discharge_loop": {"model_margin_deg": round(d_margin[1], 2), "model_margin_at": d_margin[2],
                               "crossover_hz": round(d_margin[0], 0), "capacitor_fingers": compensation_nf,
                               "capacitor_from": "block bench, runs D2 to D4 of doc/fcoc3/light-load.md"},
            "rest": {"gate_p_highest_v": round(worst_rest["rest"], 4), "gate_p_at": worst_rest["place"],
                     "gate_p_lowest_v": round(min(row["rest"] for row in rests), 4),
                     "mp_rest_na": round(max(row["mp_current"] for row in rests) * 1e9, 4),
                     "mn_leak_na": round(mn_leak * 1e9, 5), "mn_leak_at": f"{leak.corner}, {leak.temperature} C"},
            "cgd_pf": round(cgd * 1e12, 4),
            "cgd_current_na": round(cgd * SLEW * 1e9, 2),
            "charge_tail_na_least": round(charge_units * unit * least_factor * 1e9, 2),
            "offset_allowed_mv": round(allowed * 1e3, 3),
            "headroom": headroom,
        }
    return ladder, blocks, report
