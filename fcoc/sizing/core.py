import math

from ..devices import table, worst
from ..devices.sweep import TEMPERATURES
from . import ladder as ladder_module

BOLTZMANN_Q = 8.617e-5

# margins and stated choices
FINGER = 2.0
LADDER_CURRENT = 0.5e-6
UNIT_DIVIDER = 8                 # block reference is 1/8 of the ladder current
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
SERVO_CURRENT = 0.2e-6           # estimates until those parts are sized
BIAS_CURRENT = 0.2e-6
STARTUP_MIN = 10e-9
STARTUP_MAX_SHARE = 0.1
INPUT_L = 2.0
LOAD_L = 0.5
MIRROR_L = 2.0
PASS_L = 0.15
STARTUP_L = 4.0
COMPENSATION = 0.3e-12           # on gate_p, from the injection study
COMPENSATION_L = 4.0
MAX_TAIL_UNITS = 16
RES_CORNERS = ("nom", "high", "low")


class SizingError(ValueError):
    def __init__(self, rule, message):
        super().__init__(f"{rule}: {message}")
        self.rule = rule


def thermal_voltage(temperature):
    return BOLTZMANN_Q * (temperature + 273.15)


def current_factor(ladder, corner, temperature):
    return ladder.ladder_current(corner, temperature) / ladder.ladder_current("nom", 27)


def fingers(width):
    return max(1, math.ceil(width / FINGER - 1e-9))


def charge_headroom(nfets, pfets, ladder, vdd, vin, side_current, input_nf, load_nf):
    """Least Vds of the charge pair and of its tail, over every table and resistor corner."""
    worst_pair = None
    worst_tail = None
    for nfet in nfets:
        pfet = next(p for p in pfets if (p.meta["corner"], p.meta["temperature"]) == (nfet.meta["corner"], nfet.meta["temperature"]))
        temperature = nfet.meta["temperature"]
        for res in RES_CORNERS:
            current = side_current * current_factor(ladder, res, temperature)
            load_density = current / (load_nf * FINGER)
            vsg = pfet.vgs_for(load_density, LOAD_L, 0.9)
            vsg = pfet.vgs_for(load_density, LOAD_L, round(min(max(vsg, 0.1), 1.8), 3))
            tail = 0.4
            for _ in range(3):
                vgs = nfet.vgs_for(current / (input_nf * FINGER), INPUT_L, 0.3, min(max(tail, 0.0), 1.0))
                tail = vin - vgs
            pair = vdd - vsg - tail
            margin = HEADROOM_VT * thermal_voltage(temperature)
            place = (nfet.meta["corner"], temperature, res)
            if worst_pair is None or pair - margin < worst_pair[0] - worst_pair[1]:
                worst_pair = (pair, margin, place)
            if worst_tail is None or tail - margin < worst_tail[0] - worst_tail[1]:
                worst_tail = (tail, margin, place)
    return worst_pair, worst_tail


def offset_sigma(input_w, input_l, load_w, load_l, gm_ratio, extra=0.0):
    inputs = AVT_N / math.sqrt(input_w * input_l)
    loads = AVT_P / math.sqrt(load_w * load_l) * gm_ratio
    return math.sqrt(inputs ** 2 + loads ** 2 + extra ** 2)


from . import rules  # noqa: E402


def size(spec, tables_dir):
    nfets = table.load_all(tables_dir, "nfet")
    pfets = table.load_all(tables_dir, "pfet")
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
        pick = worst.least_density(nfets, PASS_L, round(vgs, 4), round(vdd - vout, 4))
        pass_n_nf = fingers(spec.load_max * MN_MARGIN / pick.value)
        mn = {"worst": str(pick), "vgs": round(vgs, 4), "density": pick.value}

        # pass pfet: injected current at its own threshold
        vsg = vhigh + REGULATION_ERROR - SINK_GATE
        pick_p = worst.least_density(pfets, PASS_L, round(vsg, 4), round(vhigh, 4))
        pass_p_nf = fingers(spec.injected * MP_MARGIN / pick_p.value)

        # charge tail, held above three times the gate's Cgd current at the least bias current
        cgd = worst.greatest(nfets, lambda t: t.at("cgd_w", PASS_L, vgs, vdd - vout)).value * pass_n_nf * FINGER
        need = cgd * SLEW / CGD_SHARE
        charge_units = 4 if index == 0 else 2
        while charge_units * unit * least_factor < need and charge_units < MAX_TAIL_UNITS:
            charge_units += 1
        rules.cgd(cgd, SLEW, charge_units * unit * least_factor, CGD_SHARE)
        discharge_units = 2

        # input pairs from the dead band (block A) or the window margin (outer blocks)
        if index == 0:
            allowed = (vhigh - vlow) * DEAD_BAND_SHARE / 3 / math.sqrt(2)
        else:
            allowed = min(vlow - spec.window_min, spec.window_max - vhigh) / 3
        side = charge_units * unit / 2
        input_nf = 2
        load_nf = max(2, math.ceil(side / (6e-9 * FINGER)))
        while offset_sigma(input_nf * FINGER, INPUT_L, load_nf * FINGER, LOAD_L, 0.75) > allowed:
            input_nf += 1
            if input_nf > 40:
                raise SizingError("offset", f"block {name}: no input pair up to 80 um meets {allowed * 1e3:.2f} mV")
        d_side = discharge_units * unit / 2
        d_input_nf = 2
        d_load_nf = max(2, math.ceil(d_side / (6e-9 * FINGER)))
        mirror_sigma = AVT_N / math.sqrt(FINGER * MIRROR_L)
        while offset_sigma(d_input_nf * FINGER, INPUT_L, d_load_nf * FINGER, LOAD_L, 0.75 * math.sqrt(2), mirror_sigma) > allowed:
            d_input_nf += 1
            if d_input_nf > 40:
                raise SizingError("offset", f"block {name}: no discharge pair up to 80 um meets {allowed * 1e3:.2f} mV")

        # headroom at the lowest supply, every corner
        pair, tail = charge_headroom(nfets, pfets, ladder, vdd, vlow, side, input_nf, load_nf)
        d_pair, d_tail = charge_headroom(nfets, pfets, ladder, vdd, vhigh, d_side, d_input_nf, d_load_nf)
        headroom = {}
        for stage, (value, margin, place) in (("charge_input", pair), ("charge_tail", tail),
                                              ("discharge_input", d_pair), ("discharge_tail", d_tail)):
            headroom[stage] = {"vds": round(value, 4), "needed": round(margin, 4),
                               "at": f"{place[0]}, {place[1]} C, res {place[2]}"}
            rules.headroom(value, margin, f"block {name} {stage} at {place[0]}, {place[1]} C, res {place[2]}")

        # gate_p sits near V_high minus the pfet's Vsg while Mp sinks, so the cap sees about VDD minus that
        cap_vsg = round(vdd - (vhigh - 0.55), 3)
        cap_density = worst.least(pfets, lambda t: t.at("cgg_w", COMPENSATION_L, cap_vsg, 0.0))
        compensation_nf = fingers(COMPENSATION / cap_density.value)

        devices = {
            "bias_diode": {"kind": "nfet", "l": MIRROR_L, "nf": 1},
            "charge_input": {"kind": "nfet", "l": INPUT_L, "nf": input_nf},
            "charge_load": {"kind": "pfet", "l": LOAD_L, "nf": load_nf},
            "charge_tail": {"kind": "nfet", "l": MIRROR_L, "nf": charge_units},
            "discharge_input": {"kind": "nfet", "l": INPUT_L, "nf": d_input_nf},
            "discharge_load": {"kind": "pfet", "l": LOAD_L, "nf": d_load_nf},
            "discharge_mirror": {"kind": "nfet", "l": MIRROR_L, "nf": discharge_units // 2},
            "discharge_tail": {"kind": "nfet", "l": MIRROR_L, "nf": discharge_units},
            "pass_n": {"kind": "nfet", "l": PASS_L, "nf": pass_n_nf},
            "pass_p": {"kind": "pfet", "l": PASS_L, "nf": pass_p_nf},
            "compensation": {"kind": "pfet", "l": COMPENSATION_L, "nf": compensation_nf},
        }
        blocks[name] = {"vlow": round(vlow, 4), "vhigh": round(vhigh, 4), "bias_na": round(unit * 1e9, 3),
                        "devices": devices}
        report["blocks"][name] = {
            "units": {"reference": 1, "charge_tail": charge_units, "discharge_tail": discharge_units,
                      "discharge_outputs": discharge_units},
            "pass_n": dict(mn, width=pass_n_nf * FINGER, margin=MN_MARGIN),
            "pass_p": {"worst": str(pick_p), "vsg": round(vsg, 4), "width": pass_p_nf * FINGER, "margin": MP_MARGIN},
            "compensation": {"target_pf": COMPENSATION * 1e12, "worst": str(cap_density),
                             "pf_least": round(compensation_nf * FINGER * cap_density.value * 1e12, 4)},
            "cgd_pf": round(cgd * 1e12, 4),
            "cgd_current_na": round(cgd * SLEW * 1e9, 2),
            "charge_tail_na_least": round(charge_units * unit * least_factor * 1e9, 2),
            "offset_allowed_mv": round(allowed * 1e3, 3),
            "headroom": headroom,
        }
    return ladder, blocks, report
