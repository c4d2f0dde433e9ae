import numpy as np

from ..devices import table, worst
from ..kit import FINGER, RES_CORNERS, TEMPERATURES
from . import block_sizing, loops, rules, servo
from .block_sizing import INPUT_L, LOAD_L, MIRROR_L, PASS_L


def _clip(value, low=0.0, high=1.8):
    return loops.clip(value, low, high)


def charge_offset(nfet, pfet, vdd, vin, current, input_nf, load_nf):
    w_in, w_load = input_nf * FINGER, load_nf * FINGER
    vsg = pfet.vgs_for(current / w_load, LOAD_L, 0.9)
    vsg = pfet.vgs_for(current / w_load, LOAD_L, _clip(vsg, 0.1))
    diode = vdd - vsg
    tail = 0.4
    for _ in range(3):
        vgs = nfet.vgs_for(current / w_in, INPUT_L, 0.3, _clip(tail, 0, 1.0))
        tail = vin - vgs
    vds_in = _clip(vdd / 2 - tail)
    gm = nfet.at("gm_w", INPUT_L, vgs, vds_in, _clip(tail, 0, 1.0)) * w_in
    gds = nfet.at("gds_w", INPUT_L, vgs, vds_in, _clip(tail, 0, 1.0)) * w_in
    gds += pfet.at("gds_w", LOAD_L, vsg, _clip(vdd / 2), 0.0) * w_load
    return (diode - vdd / 2) / (gm / gds)


def _diode(made, current, width, length):
    vgs = made.vgs_for(current / width, length, 0.6)
    return made.vgs_for(current / width, length, _clip(vgs, 0.05))


def _copy(made, length, vgs, vds, vds_diode):
    return made.density(length, vgs, _clip(vds)) / made.density(length, vgs, _clip(vds_diode))


def discharge_offset(nfet, pfet, vdd, vin, current, input_nf, load_nf, mirror_nf):
    """VOUT at which the pull-up copy of one side equals the pull-down copy of the other, less vin."""
    w_in, w_load, w_mirror = input_nf * FINGER, load_nf * FINGER, mirror_nf * FINGER
    half = vdd / 2

    def excess(vout):
        high_side, out_side = loops.pair_split(nfet, INPUT_L, vin, vout, 2 * current, w_in)
        vsg_up = _diode(pfet, high_side, w_load, LOAD_L)
        up = high_side * _copy(pfet, LOAD_L, vsg_up, half, vsg_up)

        # the pfet copy into the nfet diode sees VDD less that diode's Vgs
        vsg_down = _diode(pfet, out_side, w_load, LOAD_L)
        vgs_mirror = 0.5
        for _ in range(3):
            copied = out_side * _copy(pfet, LOAD_L, vsg_down, vdd - vgs_mirror, vsg_down)
            vgs_mirror = _diode(nfet, copied, w_mirror, MIRROR_L)
        down = copied * _copy(nfet, MIRROR_L, vgs_mirror, half, vgs_mirror)
        return up - down

    low, high = vin - 0.03, vin + 0.03
    for _ in range(14):
        middle = (low + high) / 2
        rising = excess(middle) > 0
        low, high = np.where(rising, middle, low), np.where(rising, high, middle)
    return (low + high) / 2 - vin


def thresholds(spec, ladder, blocks, report, nfets, pfets):
    """Tap voltage plus systematic comparator offset at every corner, temperature, resistor corner and supply."""
    rows, points = [], []
    unit = blocks["a"]["bias_na"] * 1e-9
    nfets, pfets = table.stacked(nfets), table.stacked(pfets)
    for index, nfet in enumerate(nfets.tables):
        key = (nfet.meta["corner"], nfet.meta["temperature"])
        position = next(n for n, p in enumerate(pfets.tables) if (p.meta["corner"], p.meta["temperature"]) == key)
        temperature = nfet.meta["temperature"]
        for res in RES_CORNERS:
            taps = ladder.tap_voltages(res, temperature)
            factor = block_sizing.current_factor(ladder, res, temperature)
            for vdd in (spec.vdd_min, spec.vdd_max):
                for name, block in blocks.items():
                    units = report["blocks"][name]["units"]
                    devices = block["devices"]
                    points.append((index, position, vdd, taps[f"low_{name}"], taps[f"high_{name}"],
                                   units["charge_tail"] * unit * factor / 2, units["discharge_tail"] * unit * factor / 2,
                                   devices["charge_input"]["nf"], devices["charge_load"]["nf"],
                                   devices["discharge_input"]["nf"], devices["discharge_load"]["nf"],
                                   devices["discharge_mirror"]["nf"]))
                    rows.append({"corner": nfet.meta["corner"], "temperature": temperature, "res": res,
                                 "vdd": vdd, "block": name})

    # every row in one batch
    (which_n, which_p, supply, vlow, vhigh, side, d_side, input_nf, load_nf,
     d_input_nf, d_load_nf, mirror_nf) = (np.array(column) for column in zip(*points))
    nfet, pfet = nfets.select(which_n), pfets.select(which_p)
    lows = vlow + charge_offset(nfet, pfet, supply, vlow, side, input_nf, load_nf)
    highs = vhigh + discharge_offset(nfet, pfet, supply, vhigh, d_side, d_input_nf, d_load_nf, mirror_nf)
    for row, low, high in zip(rows, lows, highs):
        row.update(vlow=round(float(low), 5), vhigh=round(float(high), 5))
    return rows


def block_units(block_report, share):
    """Supply current of one block in reference units, with the VOUT side of the discharge pair at share.

    The adaptive tail lifts the discharge tail and its outputs by 1 / (1 - gain x share).
    """
    units = block_report["units"]
    lift = 1 / (1 - block_report["adapt_gain"] * share)
    return 1 + units["charge_tail"] + (units["discharge_tail"] + units["discharge_outputs"]) * lift + units["clamp_bias"]


def quiescent(spec, ladder, blocks, report):
    """Supply current with every comparator at its ratio of the ladder current. Leakage is left out."""
    rows = []
    unit = blocks["a"]["bias_na"] * 1e-9
    units = sum(block_units(report["blocks"][name], report["blocks"][name]["rest_share"]) for name in blocks)
    for res in RES_CORNERS:
        for temperature in TEMPERATURES:
            factor = block_sizing.current_factor(ladder, res, temperature)
            total = (units + servo.TAIL_UNITS + servo.DIODE_UNITS) * unit * factor
            total += ladder.ladder_current(res, temperature)
            rows.append({"res": res, "temperature": temperature, "iq_ua": round(total * 1e6, 4)})
    return rows


def quarter_width(spec, blocks, nfets):
    """VOUT at full load with Mn,A a quarter as wide, at the corner with the least current."""
    width = blocks["a"]["devices"]["pass_n"]["nf"] * block_sizing.PASS_N_FINGER / 4
    vout = spec.low[0] * spec.vset - block_sizing.REGULATION_ERROR
    for _ in range(4):
        vds = round(spec.vdd_min - vout, 4)
        pick = worst.largest_vgs(nfets, spec.load_max / width, PASS_L, vds)
        vout = spec.vdd_min - block_sizing.GATE_HEADROOM - pick.value
    below = [name for name, block in blocks.items() if name != "a" and vout < block["vlow"]]
    return {"width": width, "vout": round(vout, 4), "worst": str(pick),
            "blocks_joining": below,
            "expected": "ripple row fails, block B takes the load" if below else "no row predicted to fail"}
