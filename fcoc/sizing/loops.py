import math

import numpy as np

from ..devices import worst
from . import rules
from .rules import SizingError
from .loop import FollowerLoop

# a clipped bias keeps every look-up inside the swept grid
def clip(value, low=0.0, high=1.8):
    if np.ndim(value) == 0:
        return round(float(min(max(value, low), high)), 4)
    return rounded(np.minimum(np.maximum(value, low), high))


def rounded(values, digits=4):
    """Each value rounded as round() rounds a float, so that a batch clips exactly as one point does.

    np.round scales, rounds and scales back, which differs from round() where the scaled value
    lies within rounding of a half, so those few are handed to round().
    """
    values = np.asarray(values, dtype=float)
    scale = 10.0 ** digits
    scaled = values * scale
    result = np.rint(scaled) / scale
    for index in np.flatnonzero(np.abs(scaled - np.floor(scaled) - 0.5) < 1e-6):
        result.flat[index] = round(float(values.flat[index]), digits)
    return result


def input_bias(nfet, length, current, width, vin):
    """Gate-source voltage and tail voltage of an input device carrying current."""
    tail = 0.4
    for _ in range(3):
        vgs = nfet.vgs_for(current / width, length, 0.3, clip(tail, 0, 1.0))
        tail = vin - vgs
    return vgs, clip(tail, 0, 1.0)


def diode(made, current, width, length):
    vgs = made.vgs_for(current / width, length, 0.6)
    return made.vgs_for(current / width, length, clip(vgs, 0.05))


def charge_loop(nfet, pfet, pass_table, block, sizes, vdd, vout, load, side):
    """Small-signal charge loop of one block at one corner and load."""
    w_in = sizes["input_nf"] * sizes["finger"]
    w_load = sizes["load_nf"] * sizes["finger"]
    w_pass = sizes["pass_nf"] * sizes["pass_finger"]
    w_cap = sizes["cap_nf"] * sizes["finger"]

    vgs_in, tail = input_bias(nfet, sizes["input_l"], side, w_in, vout)
    vsg = diode(pfet, side, w_load, sizes["load_l"])
    vds_pass = clip(vdd - vout)
    vgs_pass = pass_table.vgs_for(load / w_pass, sizes["pass_l"], vds_pass)
    gate = vout + vgs_pass

    gm = nfet.at("gm_w", sizes["input_l"], vgs_in, clip(gate - tail), tail) * w_in
    gds = (nfet.at("gds_w", sizes["input_l"], vgs_in, clip(gate - tail), tail) * w_in
           + pfet.at("gds_w", sizes["load_l"], vsg, clip(vdd - gate)) * w_load)
    mirror_gm = pfet.at("gm_w", sizes["load_l"], vsg, clip(vsg)) * w_load
    mirror_c = 2 * pfet.at("cgg_w", sizes["load_l"], vsg, clip(vsg)) * w_load
    cgd = pass_table.at("cgd_w", sizes["pass_l"], vgs_pass, vds_pass) * w_pass
    cgg = pass_table.at("cgg_w", sizes["pass_l"], vgs_pass, vds_pass) * w_pass
    cap = nfet.at("cgg_w", sizes["cap_l"], clip(gate), 0.0) * w_cap if np.any(w_cap) else 0.0
    return FollowerLoop(
        gm=gm, output_conductance=gds, mirror_gm=mirror_gm, mirror_capacitance=mirror_c,
        gate_ground=cgd + cap, gate_source=cgg - cgd,
        follower_gm=pass_table.at("gm_w", sizes["pass_l"], vgs_pass, vds_pass) * w_pass,
        follower_gds=pass_table.at("gds_w", sizes["pass_l"], vgs_pass, vds_pass) * w_pass,
        load_capacitance=sizes["load_capacitance"],
    )


def discharge_loop(nfet, pfet, sizes, vdd, vout, sunk, side):
    """Small-signal discharge loop: the pfet follower Mp sinking from VOUT."""
    w_in = sizes["input_nf"] * sizes["finger"]
    w_load = sizes["load_nf"] * sizes["finger"]
    w_pass = sizes["pass_nf"] * sizes["finger"]
    w_cap = sizes["cap_nf"] * sizes["finger"]

    vgs_in, tail = input_bias(nfet, sizes["input_l"], side, w_in, vout)
    vsg = diode(pfet, side, w_load, sizes["load_l"])
    vsg_pass = pfet.vgs_for(sunk / w_pass, sizes["pass_l"], clip(vout))
    gate = vout - vsg_pass

    gm = nfet.at("gm_w", sizes["input_l"], vgs_in, clip(vdd - vsg - tail), tail) * w_in
    gds = 2 * pfet.at("gds_w", sizes["load_l"], vsg, clip(vdd - gate)) * w_load
    mirror_gm = pfet.at("gm_w", sizes["load_l"], vsg, clip(vsg)) * w_load
    mirror_c = 2 * pfet.at("cgg_w", sizes["load_l"], vsg, clip(vsg)) * w_load
    cgd = pfet.at("cgd_w", sizes["pass_l"], vsg_pass, clip(vout)) * w_pass
    cgg = pfet.at("cgg_w", sizes["pass_l"], vsg_pass, clip(vout)) * w_pass
    cap = pfet.at("cgg_w", sizes["cap_l"], clip(vdd - gate), 0.0) * w_cap
    return FollowerLoop(
        gm=gm, output_conductance=gds, mirror_gm=mirror_gm, mirror_capacitance=mirror_c,
        gate_ground=cgd + cap, gate_source=cgg - cgd,
        follower_gm=pfet.at("gm_w", sizes["pass_l"], vsg_pass, clip(vout)) * w_pass,
        follower_gds=pfet.at("gds_w", sizes["pass_l"], vsg_pass, clip(vout)) * w_pass,
        load_capacitance=sizes["load_capacitance"],
    )


def least_margin(points):
    """Least phase margin over (place, loop) pairs, with its place; an unreadable loop fails."""
    found = None
    for place, made in points:
        try:
            crossing, margin = made.margin()
        except ValueError as error:
            raise SizingError("phase margin", f"{place}: {error}") from None
        if found is None or margin < found[1]:
            found = (crossing, margin, place)
    if found is None:
        raise SizingError("phase margin", "no corner to check")
    return found


def pair_split(nfet, length, first, second, tail_current, width):
    """Currents of an input pair whose tail node settles where the two add up to the tail.

    nfet is a table.Stack, which looks both sides up in one call.
    """
    def currents(source):
        body = clip(source, 0, 1.0)
        gates = clip(np.stack(np.broadcast_arrays(first - source, second - source)))
        both = nfet.density(length, gates, 0.3, body) * width
        return both[0], both[1]

    # 24 halvings of about 1 V leave the tail node within 0.1 uV
    low, high = 0.0, np.minimum(first, second) - 0.05
    for _ in range(24):
        middle = (low + high) / 2
        first_current, second_current = currents(middle)
        above = first_current + second_current > tail_current
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    return currents((low + high) / 2)
