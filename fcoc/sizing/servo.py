import math

import numpy as np

from ..devices import table
from ..kit import FINGER, JUNCTION, RES_CORNERS
from ..layout.primitives import junctions
from . import loops, rules
from .block_sizing import (HEADROOM_VT, LADDER_CURRENT, MIRROR_L, SLEW, UNIT_DIVIDER, corner_pairs, offset_sigma,
                           thermal_voltage)
from .loop import crossing
from .network import Network
from .rules import SizingError

# one length for the driver and every copy, so that each copy follows the driver
P_L = 2.0
DRIVER_FINGERS = 32
INPUT_L = 4.0                    # a long pair sits lower under VSET and leaves room for the buffer above it
INPUT_FINGERS = 2
LOAD_L = 1.0                     # the mirror's diode then rests above DRV, which the tap-side buffer needs
CASCODE_L = 1.0                  # the nfet's threshold is least near 1 um
CASCODE_DIODE_L = 4.0
DIODE_UNITS = 1                  # the servo tail's diode in the bias cell
SHARE = 0.010                    # the servo's share of the window error, V
MAX_FINGERS = 24

# in a supply ramp the pair must pull DRV along against DRV's capacitance to nets that stay still,
# and the tap moves by that current over the pair's gm. On the extracted cells five reference units
# moved the tap by up to 7.6 mV and peaked by 0.91 dB at low resistance and -40 C, six by 5.8 mV
# and 0.29 dB
TAIL_UNITS = 6
BIAS_FINGERS_PER_UNIT = 3        # the buffer's gate diode takes this many driver fingers' current a tail unit

# capacitance of the DRV wiring to nets that do not follow VDD, summed over the extracted servo
# (44.4 fF), bias (27.5 fF) and start-up (3.6 fF) of an earlier sizing (run X1 of
# doc/fcoc3/servo.md); the final cells of run V2 give 76.5 fF. The sizing adds it to DRV and to the
# feedforward's target
DRV_WIRING = 75.5e-15
FOLLOWERS = ("VDD", "mirror")    # nets that follow VDD in a supply step

# a gate capacitor on the mirror's diode draws a supply ramp's current through XS3, which XS4 hands
# to DRV. The mirror passes it on only after its own pole, and on the extracted cells a full match
# overshot at high resistance and 85 C (8.3 mV against 5.8 mV with three quarters), so the
# capacitor matches three quarters of DRV's still capacitance
FEEDFORWARD_L = 2.0
FEEDFORWARD_SHARE = 0.75

# with 10 uA pushed into VOUT the comparators' inputs kick the ladder's taps by tens of millivolts
# within a microsecond, and the pair rectified the kicks on the servo tap into an offset that held
# the regulator in a limit cycle of 0.2 V at 38 of 42 points on the schematic with a tail of six
# units. About 0.1 pF on the tap filters them; 0.2 pF and more peak the closed loop towards 1 dB
TAP_CAPACITOR_L = 2.0
TAP_CAPACITOR_FINGERS = 3

# a gate capacitor from DRV to VDD damps the inner loop through the buffer, which peaked by up to
# 1.6 dB near 0.8 MHz at 85 C on the extracted cells without it. More of it costs phase margin, and
# it adds 0.3 mV to 0.6 mV to the tap step on the schematic
DRV_CAPACITOR_L = 4.0
DRV_CAPACITOR_FINGERS = 8

# the tables step Vds by 0.1 V from zero, and a look-up below the first step interpolates towards no
# current at all, so saturated devices are looked up at no less than this; the headroom rule holds
# every one of them at 4 VT, about the same
TRIODE_FLOOR = 0.1

# the rows hold 45 degrees and 1 dB on the extracted cells; the rest covers the model and the layout
PHASE_MARGIN_TARGET = 55.0
PEAKING_TARGET = 0.5

# the model of the tap step reads from 5 % low to about 50 % high against the servo bench, so the
# sizing holds the row's 10 mV and a stretch row of the bench holds the 7 mV aim
TAP_STEP_LIMIT = 0.010
STEP_TIME = 1e-6                 # the supply step's rise, at the sizing's slew
STEP_WINDOW = 30e-6
STEP_COUNT = 1500

MIM_STEP = 1.0                   # side of the square compensation capacitor, um
MIM_COARSE = 4
MIM_SMALLEST = 4.0
MIM_LARGEST = 60.0
MIM_AREA = 2e-15                 # F/um2, and the model adds 0.15 um to each side
MIM_GROWTH = 0.15
LADDER_FRINGE = 0.12e-15         # F per um of xhigh_po bar to the substrate, about; only the estimate uses it
REFERENCE_TOLERANCE = 0.10
FREQUENCIES = np.logspace(2, 8, 121)

# start-up: short devices, each one finger; the sense copy shares the driver's length
STARTUP = {
    "pull_down": ("nfet", 1.0),
    "pull_up": ("pfet", 0.5),
    "switch": ("pfet", 1.0),
    "release": ("nfet", 1.0),
    "sense": ("pfet", P_L),
    "sense_reset": ("nfet", 1.0),
}
STARTUP_PULL_RATIO = 10.0
STARTUP_RUNNING_SHARE = 0.01


def mim_capacitance(side, units=1):
    return MIM_AREA * (side + MIM_GROWTH) ** 2 * units


def clip(value, low=0.0, high=1.8):
    return loops.clip(value, low, high)


def sizes_for(spec):
    """The pair, the driver and the copies as stated, the mirror load from the offset share."""
    if DRIVER_FINGERS % UNIT_DIVIDER:
        raise SizingError("servo", f"{DRIVER_FINGERS} driver fingers do not divide into copies of 1/{UNIT_DIVIDER}")
    for load_nf in range(1, MAX_FINGERS + 1):
        sigma = offset_sigma(INPUT_FINGERS * FINGER, INPUT_L, load_nf * FINGER, LOAD_L, 1.0)
        if 3 * sigma <= SHARE / 2:
            return {"input_nf": INPUT_FINGERS, "load_nf": load_nf, "driver_nf": DRIVER_FINGERS,
                    "copy_nf": DRIVER_FINGERS // UNIT_DIVIDER, "bias_nf": BIAS_FINGERS_PER_UNIT * TAIL_UNITS,
                    "tail_nf": TAIL_UNITS, "sigma": sigma}
    raise SizingError("offset", f"servo: no mirror load of up to {MAX_FINGERS} fingers keeps 3 sigma within "
                      f"{SHARE / 2 * 1e3:.1f} mV")


def gate_load(nfets, block, role, vin, side):
    """Greatest gate capacitance of one comparator input over the corners, F."""
    device = block["devices"][role]
    width = device["nf"] * FINGER
    found = 0.0
    for nfet in nfets:
        vgs, tail = loops.input_bias(nfet, device["l"], side, width, vin)
        found = max(found, nfet.at("cgg_w", device["l"], vgs, 0.3, tail) * width)
    return found


def pair_side(sizes):
    """Current of each input at nominal, the buffer's gate diode taken out of the tail."""
    unit = LADDER_CURRENT / UNIT_DIVIDER
    bias = LADDER_CURRENT * sizes["bias_nf"] / sizes["driver_nf"]
    return (unit * sizes["tail_nf"] - bias) / 2


def tap_loads(nfets, ladder, blocks, report, sizes, spec):
    """Gate capacitance on each tap, from the comparator input wired to it."""
    unit = LADDER_CURRENT / UNIT_DIVIDER
    taps = ladder.tap_voltages()
    loads = {}
    for name, block in blocks.items():
        units = report["blocks"][name]["units"]
        loads[f"low_{name}"] = gate_load(nfets, block, "charge_input", taps[f"low_{name}"],
                                         units["charge_tail"] * unit / 2)
        loads[f"high_{name}"] = gate_load(nfets, block, "discharge_input", taps[f"high_{name}"],
                                          units["discharge_tail"] * unit / 2)
    servo_block = {"devices": {"input": {"nf": sizes["input_nf"], "l": INPUT_L}}}
    loads["servo"] = gate_load(nfets, servo_block, "input", spec.vset, pair_side(sizes))
    return {tap: loads[tap] for tap in ladder.taps}


def points(tables, spec):
    """Every corner, temperature, resistor corner and supply of the tables."""
    for nfet, pfet, _ in tables:
        temperature = nfet.meta["temperature"]
        for res in RES_CORNERS:
            for vdd in (spec.vdd_min, spec.vdd_max):
                yield nfet, pfet, res, vdd, f"{nfet.meta['corner']}, {temperature} C, res {res}, {vdd} V"


def driver_point(nfet, pfet, ladder, sizes, res, vdd):
    """Ladder, driver and copy currents and voltages at one point, which the buffer does not move."""
    temperature = nfet.meta["temperature"]
    current = ladder.ladder_current(res, temperature)
    top = max(ladder.tap_voltages(res, temperature).values())
    driver_w = sizes["driver_nf"] * FINGER
    vsg = pfet.vgs_for(current / driver_w, P_L, clip(vdd - top))
    copy_w = sizes["copy_nf"] * FINGER

    # each copy drives an nfet diode of one finger at the mirror length
    copy = current * copy_w / driver_w
    for _ in range(4):
        diode = loops.diode(nfet, copy, FINGER, MIRROR_L)
        copy = pfet.density(P_L, vsg, clip(vdd - diode)) * copy_w
    return {"current": current, "top": top, "vsg": vsg, "drv": vdd - vsg, "copy": copy, "diode": diode}


def operating_point(nfet, pfet, ladder, spec, sizes, res, vdd, cascode_nf, driven=None):
    """Currents and node voltages of the live servo, bias and buffer at one point.

    driven is driver_point() at the same point, where it has been found already.
    """
    found = driven or driver_point(nfet, pfet, ladder, sizes, res, vdd)
    vsg, drv, copy, diode = found["vsg"], found["drv"], found["copy"], found["diode"]

    # the pair, the buffer's gate diode on the tail node and the buffer above the pair settle together
    w_in, w_cascode = sizes["input_nf"] * FINGER, cascode_nf * FINGER
    w_bias = sizes["bias_nf"] * FINGER
    tail_node, x, vcn = 0.4, 0.5, 1.0
    for _ in range(6):
        tail = copy * sizes["tail_nf"] / DIODE_UNITS * (nfet.density(MIRROR_L, diode, clip(tail_node))
                                                        / nfet.density(MIRROR_L, diode, clip(diode)))
        bias = pfet.density(P_L, vsg, clip(vdd - vcn)) * w_bias
        side = (tail - bias) / 2
        if side <= 0:
            raise SizingError("servo", f"the buffer's gate diode takes {bias * 1e9:.1f} nA of a "
                              f"{tail * 1e9:.1f} nA tail")
        vgs_in = nfet.vgs_for(side / w_in, INPUT_L, clip(x - tail_node, TRIODE_FLOOR), clip(tail_node, 0, 1.0))
        tail_node = clip(spec.vset - vgs_in, 0, 1.0)
        vgs_diode = nfet.vgs_for(bias / FINGER, CASCODE_DIODE_L, clip(vcn - tail_node), tail_node)
        vcn = tail_node + vgs_diode
        vgs_cascode = nfet.vgs_for(side / w_cascode, CASCODE_L, clip(drv - x, TRIODE_FLOOR), clip(x, 0, 1.0))
        x = vcn - vgs_cascode
    load_vsg = loops.diode(pfet, side, sizes["load_nf"] * FINGER, LOAD_L)
    return {**found, "vset": spec.vset, "tail": tail, "bias": bias, "side": side, "tail_node": tail_node,
            "vgs_in": vgs_in, "vcn": vcn, "x": x, "mirror": vdd - load_vsg, "load_vsg": load_vsg}


def headroom(point, vdd, temperature):
    """Vds of every device of the servo and bias that must stay saturated, against 4 VT."""
    return {
        "input": point["x"] - point["tail_node"],
        "cascode_tap": point["mirror"] - point["x"],
        "cascode_set": point["drv"] - point["x"],
        "tail": point["tail_node"],
        "driver": vdd - point["top"],
        "copy": vdd - point["diode"],
        "cascode_bias": vdd - point["vcn"],
    }, HEADROOM_VT * thermal_voltage(temperature)


def systematic_offsets(nfets, pfets, which, spec, sizes, side, drv, vdd):
    """Tap less VSET at which the mirror's pull-up on DRV equals the VSET side's pull-down, for each point.

    nfets and pfets are stacks in one order, and point n reads table which[n] of each. The buffer
    holds both input drains at one voltage, so only the mirror's two drains differ.
    """
    nfet, pfet = nfets.select(which), pfets.select(which)
    w_in, w_load = sizes["input_nf"] * FINGER, sizes["load_nf"] * FINGER

    def excess(error):
        tap_side, set_side = loops.pair_split(nfet, INPUT_L, spec.vset + error, np.full(len(which), spec.vset),
                                              2 * side, w_in)
        gate = loops.diode(pfet, tap_side, w_load, LOAD_L)
        up = tap_side * pfet.density(LOAD_L, gate, loops.clip(vdd - drv)) / pfet.density(LOAD_L, gate,
                                                                                         loops.clip(gate))
        return up - set_side

    low, high = np.full(len(which), -0.05), np.full(len(which), 0.05)
    if np.any(excess(low) > 0) or np.any(excess(high) < 0):
        raise SizingError("servo", "mirror never balances within 50 mV of VSET")
    for _ in range(24):
        middle = (low + high) / 2
        rising = excess(middle) > 0
        low, high = np.where(rising, low, middle), np.where(rising, middle, high)
    return (low + high) / 2


def small_signal(made, kind, l, nf, vgs, vds, vsb, vdb):
    """gm, gds, gmb and the capacitances of a device from its table, its junctions as drawn."""
    width = nf * FINGER
    vgs, vds, vsb = clip(vgs), clip(vds, TRIODE_FLOOR), clip(vsb, 0.0, 1.0)
    gm = made.at("gm_w", l, vgs, vds, vsb) * width
    gds = made.at("gds_w", l, vgs, vds, vsb) * width
    if kind == "nfet":
        step = 0.02
        lower, upper = max(vsb - step, 0.0), min(vsb + step, 1.0)
        gmb = (made.density(l, vgs, vds, lower) - made.density(l, vgs, vds, upper)) / (upper - lower) * width
    else:
        gmb = 0.0
    cgd = made.at("cgd_w", l, vgs, vds, vsb) * width
    cgs = max(made.at("cgg_w", l, vgs, vds, vsb) * width - cgd, 0.0)
    drawn = junctions(FINGER, l, nf)

    def junction(area, perimeter, reverse):
        total = 0.0
        for key, size in (("area", area), ("field", perimeter - FINGER), ("gate", FINGER)):
            zero, built_in, grading = JUNCTION[kind][key]
            total += zero * size * (1 + max(reverse, 0.0) / built_in) ** -grading
        return total * nf

    return {"gm": gm, "gds": gds, "gmb": gmb, "cgs": cgs, "cgd": cgd,
            "cdb": junction(drawn.ad, drawn.pd, vdb), "csb": junction(drawn.as_, drawn.ps, vsb)}


def still_capacitance(parts):
    """Capacitance from DRV to every net that does not follow VDD, wiring included."""
    rows, capacitors = parts
    found = 0.0
    for (drain, gate, source, body), part in rows:
        pairs = ((gate, source, "cgs"), (gate, drain, "cgd"), (drain, body, "cdb"), (source, body, "csb"))
        for a, b, key in pairs:
            if "drv" in (a, b) and a != b:
                other = b if a == "drv" else a
                found += part[key] if other not in FOLLOWERS else 0.0
    for a, b, value in capacitors:
        if "drv" in (a, b):
            other = b if a == "drv" else a
            found += value if other not in FOLLOWERS else 0.0
    return found


def feedforward_fingers(nfet, point, still):
    """Fingers of the mirror's gate capacitor that match FEEDFORWARD_SHARE of still at one point, at least one."""
    finger = small_signal(nfet, "nfet", FEEDFORWARD_L, 1, point["mirror"], 0.0, 0.0, 0.0)
    return max(1, round(FEEDFORWARD_SHARE * still / (finger["cgs"] + finger["cgd"])))


def devices(nfet, pfet, sizes, point, vdd, cascode_nf, copies, wiring=DRV_WIRING):
    """Every transistor of the servo, bias and start-up linearised at one point, as (nets, parts) rows,
    and the capacitors that no transistor carries, wiring on DRV among them.

    A transistor's nets are drain, gate, source and body, and TAP_IN stands for the servo's tap input.
    """
    p = point
    top, drv, x, vcn, tail, mirror = p["top"], p["drv"], p["x"], p["vcn"], p["tail_node"], p["mirror"]
    rows = []

    def nmos(drain, gate, source, l, nf, v_d, v_g, v_s):
        rows.append(((drain, gate, source, "VSS"), small_signal(nfet, "nfet", l, nf, v_g - v_s, v_d - v_s, v_s, v_d)))

    def pmos(drain, gate, l, nf, v_d, v_g):
        rows.append(((drain, gate, "VDD", "VDD"), small_signal(pfet, "pfet", l, nf, vdd - v_g, vdd - v_d, 0.0,
                                                               vdd - v_d)))

    nf_in, nf_load = sizes["input_nf"], sizes["load_nf"]
    nmos("x1", "TAP_IN", "tail", INPUT_L, nf_in, x, p["vset"], tail)
    nmos("x2", "VSET", "tail", INPUT_L, nf_in, x, p["vset"], tail)
    nmos("tail", "nbias", "VSS", MIRROR_L, sizes["tail_nf"], tail, p["diode"], 0.0)
    nmos("VSS", "TAP_IN", "VSS", TAP_CAPACITOR_L, TAP_CAPACITOR_FINGERS, 0.0, p["vset"], 0.0)
    nmos("mirror", "vcn", "x1", CASCODE_L, cascode_nf, mirror, vcn, x)
    nmos("drv", "vcn", "x2", CASCODE_L, cascode_nf, drv, vcn, x)
    nmos("vcn", "vcn", "tail", CASCODE_DIODE_L, 1, vcn, vcn, tail)
    pmos("vcn", "drv", P_L, sizes["bias_nf"], vcn, drv)
    pmos("mirror", "mirror", LOAD_L, nf_load, mirror, mirror)
    pmos("drv", "mirror", LOAD_L, nf_load, drv, mirror)
    if sizes.get("feedforward_nf"):
        nmos("VSS", "mirror", "VSS", FEEDFORWARD_L, sizes["feedforward_nf"], 0.0, mirror, 0.0)
    pmos("top", "drv", P_L, sizes["driver_nf"], top, drv)
    pmos("VDD", "drv", DRV_CAPACITOR_L, DRV_CAPACITOR_FINGERS, vdd, drv)

    # one copy a block into its reference diode, and the servo tail's copy into NBIAS
    for index in range(copies):
        node = f"reference_{index}" if index < copies - 1 else "nbias"
        pmos(node, "drv", P_L, sizes["copy_nf"], p["diode"], drv)
        nmos(node, node, "VSS", MIRROR_L, DIODE_UNITS, p["diode"], p["diode"], 0.0)

    # the start-up rests off: the sense copy's gate, the reset's gate and the pull-down's drain on DRV
    sense = small_signal(pfet, "pfet", STARTUP["sense"][1], 1, vdd - drv, 0.0, 0.0, 0.0)
    reset = small_signal(nfet, "nfet", STARTUP["sense_reset"][1], 1, drv - top, vdd - top, top, vdd)
    pull = small_signal(nfet, "nfet", STARTUP["pull_down"][1], 1, 0.0, drv, 0.0, drv)
    capacitors = [("drv", "VDD", sense["cgs"] + sense["cgd"]), ("drv", "top", reset["cgs"] + reset["cgd"]),
                  ("drv", "VSS", pull["cdb"] + pull["cgd"]), ("drv", "VSS", wiring)]
    return rows, capacitors


def network(parts, ladder, res, temperature, loads, broken):
    """The servo, bias and ladder from their linearised devices, without the compensation capacitor.

    TAP_IN is a source when broken, and the ladder's servo tap otherwise.
    """
    made = Network(["VDD", "VSET"] + (["TAP_IN"] if broken else []))
    rows, capacitors = parts
    for nets, part in rows:
        nets = [net if broken or net != "TAP_IN" else "servo" for net in nets]
        made.mos(*nets, **part)
    for a, b, value in capacitors:
        made.capacitor(a, b, value)

    # the ladder as one resistor a section, each tap's comparator input and the bars' own capacitance;
    # the servo's own input is drawn above, so its tap takes the bars alone
    names = {ladder.taps[-1]: "top"}
    for section in ladder.sections:
        lower, upper = names.get(section.bottom, section.bottom), names.get(section.top, section.top)
        made.conductance(lower, upper, 1 / section.resistance(res, temperature))
        load = 0.0 if section.top == "servo" else loads[section.top]
        made.capacitor(upper, "VSS", load + LADDER_FRINGE * section.bars * section.length)
    return made


def compensation(side_length):
    """The compensation capacitor, as an extra capacitor of Network.ac and Network.transient."""
    return [("x2", "top", mim_capacitance(side_length))]


def peaking(made, side_length):
    """Closed-loop gain from VSET to the servo tap, its peak over its lowest-frequency value in dB."""
    gain = np.abs(made.ac(FREQUENCIES, {"VSET": 1.0}, compensation(side_length))["servo"])
    peak = int(np.argmax(gain))
    return float(20 * math.log10(gain[peak] / gain[0])), float(FREQUENCIES[peak])


def margin(made, side_length):
    """Crossover and phase margin of the loop broken at the servo's tap input."""
    gain = -made.ac(FREQUENCIES, {"TAP_IN": 1.0}, compensation(side_length))["servo"]
    magnitude, phase = np.abs(gain), np.unwrap(np.angle(gain))
    if magnitude[0] > 1 and not -math.pi < phase[0] < 0:
        raise ValueError(f"loop gain at {FREQUENCIES[0]:g} Hz lies at {math.degrees(phase[0]):.1f} degrees, "
                         f"not a negative feedback")
    return crossing(magnitude, phase, FREQUENCIES)


def tap_step(made, side_length, tap, slew=SLEW):
    """Largest movement of a tap, signed, while VDD rises at slew for STEP_TIME and rests after it."""
    step = STEP_WINDOW / STEP_COUNT
    rise = slew * STEP_TIME
    _, found = made.transient(step, STEP_COUNT, {"VDD": lambda times: rise * np.minimum(times / STEP_TIME, 1.0)},
                              compensation(side_length))
    moved = found[tap]
    k = int(np.argmax(np.abs(moved)))
    return float(moved[k])


def worst_error(rows):
    """(error, place) of greatest size; the first such row on a tie."""
    return max(rows, key=lambda row: abs(row[0]))


def least_room(rows):
    """(vds, needed, where) with the least room above what it needs."""
    return min(rows, key=lambda row: row[0] - row[1])


def least_first(rows):
    """The row whose first figure is least: a margin or a pull ratio with its place."""
    return min(rows, key=lambda row: row[0])


def greatest_first(rows):
    return max(rows, key=lambda row: row[0])


def startup_currents(nfet, pfet, spec, point, vdd):
    """Dead-state pulls against the leakage that opposes each, and the path's draw while the bias runs."""
    def current(role, vgs, vds, vsb=0.0):
        kind, length = STARTUP[role]
        made = nfet if kind == "nfet" else pfet
        return made.density(length, clip(vgs), clip(vds), clip(vsb, 0.0, 1.0)) * FINGER

    # dead: DRV at VDD, the ladder top at VSS, sense low and su high
    low = spec.vdd_min
    half = low / 2
    opposing_drv = pfet.density(LOAD_L, 0.0, clip(low)) * FINGER * 2
    pulls = {
        "drv": (current("pull_down", low, half), opposing_drv),
        "sense": (current("sense_reset", low, half), current("sense", 0.0, half)),
        "su": (min(current("pull_up", low, half), current("switch", low, half)), current("release", 0.0, half)),
    }

    # running: su low, sense at VDD
    drv, top = point["drv"], point["top"]
    draw = (current("switch", 0.0, vdd) + current("sense_reset", drv - top, vdd - top, top)
            + current("pull_down", 0.0, drv))
    return pulls, draw


def cascode_search(found_at, spec):
    """The fewest buffer fingers that keep every device at 4 VT at the lowest supply, with every point."""
    best = None
    for cascode_nf in range(1, MAX_FINGERS + 1):
        rooms = []
        for nfet, pfet, res, vdd, place in found_at:
            if vdd == spec.vdd_min:
                point = found_at.point(nfet, pfet, res, vdd, cascode_nf)
                room, need = headroom(point, vdd, nfet.meta["temperature"])
                rooms += [(value, need, f"{stage} at {place}") for stage, value in room.items()]
        least = least_room(rooms)
        if least[0] >= least[1]:
            found = [(*row, found_at.point(*row[:4], cascode_nf)) for row in found_at]
            return cascode_nf, least, found
        if best is None or least[0] - least[1] > best[0][0] - best[0][1]:
            best = (least, cascode_nf)
    least, cascode_nf = best
    rules.headroom(least[0], least[1], f"servo {least[2]} with its best buffer of {cascode_nf} fingers")


class Points:
    """The sizing's points with the ladder and sizes bound, each operating point found on demand."""

    def __init__(self, tables, spec, ladder, sizes):
        self.rows = list(points(tables, spec))
        self.spec, self.ladder, self.sizes = spec, ladder, sizes
        self.driven = {}

    def __iter__(self):
        return iter(self.rows)

    def point(self, nfet, pfet, res, vdd, cascode_nf):
        key = (id(nfet), res, vdd)
        if key not in self.driven:
            self.driven[key] = driver_point(nfet, pfet, self.ladder, self.sizes, res, vdd)
        return operating_point(nfet, pfet, self.ladder, self.spec, self.sizes, res, vdd, cascode_nf,
                               self.driven[key])


def loop_networks(found, ladder, sizes, loads, cascode_nf, copies):
    """The closed and the broken loop at every point, with its place."""
    made = []
    for nfet, pfet, res, vdd, place, point in found:
        parts = devices(nfet, pfet, sizes, point, vdd, cascode_nf, copies)
        temperature = nfet.meta["temperature"]
        made.append((network(parts, ladder, res, temperature, loads, False),
                     network(parts, ladder, res, temperature, loads, True), place))
    return made


def loop_figures(networks, side_length):
    """Peaking and margin at every point, as (figure, frequency, place) rows of each."""
    peaks, margins = [], []
    for closed, broken, place in networks:
        peak, at = peaking(closed, side_length)
        peaks.append((peak, at, place))
        try:
            frequency, degrees = margin(broken, side_length)
        except ValueError as error:
            raise SizingError("phase margin", f"servo at {place}: {error}") from None
        margins.append((degrees, frequency, place))
    return peaks, margins


def meets(peaks, margins):
    return greatest_first(peaks)[0] <= PEAKING_TARGET and least_first(margins)[0] >= PHASE_MARGIN_TARGET


def compensation_search(networks):
    """The least side that holds the peaking and margin targets, in MIM_STEP, with its figures.

    Sides are first tried MIM_COARSE steps apart, then the steps below the first that holds, as
    the peaking falls and the margin rises with the capacitor. Past MIM_LARGEST the largest side is
    kept and the rules refuse it.
    """
    side_length = MIM_SMALLEST
    while True:
        figures = loop_figures(networks, side_length)
        if meets(*figures) or side_length >= MIM_LARGEST:
            break
        side_length = min(side_length + MIM_COARSE * MIM_STEP, MIM_LARGEST)
    for fine in range(MIM_COARSE - 1, 0, -1):
        smaller = side_length - fine * MIM_STEP
        if smaller < MIM_SMALLEST:
            continue
        tried = loop_figures(networks, smaller)
        if meets(*tried):
            return smaller, *tried
    return side_length, *figures


def tap_steps(networks, side_length):
    """(size, signed movement, place) of the V_low,A tap at every point."""
    rows = []
    for closed, _, place in networks:
        moved = tap_step(closed, side_length, "low_a")
        rows.append((abs(moved), moved, place))
    return rows


def size(spec, loaded, ladder, blocks, report):
    """Servo, bias and start-up cells for the record, and their predictions."""
    nfets, pfets, passes = loaded
    tables = list(corner_pairs(nfets, pfets, passes))
    sizes = sizes_for(spec)
    loads = tap_loads([n for n, _, _ in tables], ladder, blocks, report, sizes, spec)
    copies = len(blocks) + 1

    # the buffer's fingers from the headroom at the lowest supply
    cascode_nf, least, found = cascode_search(Points(tables, spec, ladder, sizes), spec)

    # systematic error of the tap
    nfet_stack = table.stacked([n for n, _, _ in tables])
    pfet_stack = table.stacked([p for _, p, _ in tables])
    which = np.array([next(k for k, (n, _, _) in enumerate(tables) if n is row[0]) for row in found])
    columns = [np.array([row[5][key] for row in found]) for key in ("side", "drv")]
    errors = systematic_offsets(nfet_stack, pfet_stack, which, spec, sizes, *columns,
                                np.array([row[3] for row in found]))
    worst_offset = worst_error(list(zip(errors.tolist(), [row[4] for row in found])))
    allowed = SHARE - 3 * sizes["sigma"]
    if abs(worst_offset[0]) > allowed:
        raise SizingError("servo", f"systematic tap error {worst_offset[0] * 1e3:.2f} mV at {worst_offset[1]} "
                          f"leaves less than 3 sigma of the {SHARE * 1e3:.1f} mV share")

    # the mirror's gate capacitor from DRV's still capacitance at the nominal point
    nfet, pfet, _, vdd, _, nominal = next(row for row in found if row[0].meta["corner"] == "tt"
                                          and row[0].meta["temperature"] == 27 and row[2] == "nom"
                                          and row[3] == spec.vdd_min)
    still = still_capacitance(devices(nfet, pfet, sizes, nominal, vdd, cascode_nf, copies))
    sizes = {**sizes, "feedforward_nf": feedforward_fingers(nfet, nominal, still)}

    # the compensation capacitor from the closed loop's peaking and the broken loop's margin
    networks = loop_networks(found, ladder, sizes, loads, cascode_nf, copies)
    side_length, peaks, margins = compensation_search(networks)
    highest_peak = greatest_first(peaks)
    least_margin = least_first(margins)
    rules.peaking(highest_peak[0], PEAKING_TARGET, f"servo at {highest_peak[2]}")
    rules.phase_margin(least_margin[0], PHASE_MARGIN_TARGET, f"servo at {least_margin[2]}")
    largest_step = greatest_first(tap_steps(networks, side_length))
    rules.tap_step(largest_step[0], TAP_STEP_LIMIT, f"V_low,A tap at {largest_step[2]}")

    # start-up: the dead state at the lowest supply, the running draw everywhere
    ratios, draws = [], []
    for nfet, pfet, res, vdd, place, point in found:
        pulls, draw = startup_currents(nfet, pfet, spec, point, vdd)
        if vdd == spec.vdd_min:
            ratios += [(pull / max(opposing, 1e-30), node, place, pull, opposing)
                       for node, (pull, opposing) in pulls.items()]
        draws.append((draw, place))
    least_pull = least_first(ratios)
    greatest_draw = greatest_first(draws)
    weakest = {node: least_first([row for row in ratios if row[1] == node]) for node in ("drv", "sense", "su")}
    least_ladder = min(point["current"] for *_, point in found)
    rules.startup_pull(least_pull[0], STARTUP_PULL_RATIO, f"{least_pull[1]} at {least_pull[2]}")
    rules.startup_running(greatest_draw[0], STARTUP_RUNNING_SHARE * least_ladder, greatest_draw[1])

    # predicted ranges
    def spread(values):
        return {"least": min(values), "greatest": max(values)}

    ladder_range = spread([point["current"] for *_, point in found])
    copy_range = spread([point["copy"] for *_, point in found])
    tail_range = spread([point["tail"] for *_, point in found])

    cells = {
        "servo": {"devices": {
            "input": {"kind": "nfet", "l": INPUT_L, "nf": sizes["input_nf"]},
            "load": {"kind": "pfet", "l": LOAD_L, "nf": sizes["load_nf"]},
            "tail": {"kind": "nfet", "l": MIRROR_L, "nf": sizes["tail_nf"]},
            "driver": {"kind": "pfet", "l": P_L, "nf": sizes["driver_nf"]},
            "cascode": {"kind": "nfet", "l": CASCODE_L, "nf": cascode_nf},
            "cascode_diode": {"kind": "nfet", "l": CASCODE_DIODE_L, "nf": 1},
            "cascode_bias": {"kind": "pfet", "l": P_L, "nf": sizes["bias_nf"]},
            "feedforward": {"kind": "nfet", "l": FEEDFORWARD_L, "nf": sizes["feedforward_nf"]},
            "drv_capacitor": {"kind": "pfet", "l": DRV_CAPACITOR_L, "nf": DRV_CAPACITOR_FINGERS},
            "tap_capacitor": {"kind": "nfet", "l": TAP_CAPACITOR_L, "nf": TAP_CAPACITOR_FINGERS},
        }, "capacitors": {"compensation": {"w": side_length, "l": side_length, "units": 1}}},
        "bias": {"devices": {
            "copy": {"kind": "pfet", "l": P_L, "nf": sizes["copy_nf"]},
            "diode": {"kind": "nfet", "l": MIRROR_L, "nf": DIODE_UNITS},
        }},
        "startup": {"devices": {role: {"kind": kind, "l": length, "nf": 1} for role, (kind, length) in STARTUP.items()}},
    }

    def na(value):
        return round(value * 1e9, 3)

    predicted = {
        "servo": {
            "share_mv": SHARE * 1e3, "sigma_mv": round(sizes["sigma"] * 1e3, 3),
            "systematic_mv": round(worst_offset[0] * 1e3, 3), "systematic_at": worst_offset[1],
            "phase_margin_deg": round(least_margin[0], 2), "phase_margin_at": least_margin[2],
            "crossover_hz": round(least_margin[1], 0), "phase_margin_target_deg": PHASE_MARGIN_TARGET,
            "peaking_db": round(highest_peak[0], 3), "peaking_at": highest_peak[2],
            "peaking_hz": round(highest_peak[1], 0), "peaking_target_db": PEAKING_TARGET,
            "tap_step_mv": round(largest_step[1] * 1e3, 3), "tap_step_at": largest_step[2],
            "tap_step_limit_mv": TAP_STEP_LIMIT * 1e3, "slew_v_per_us": round(SLEW * 1e-6, 6),
            "compensation_pf": round(mim_capacitance(side_length) * 1e12, 4),
            "drv_still_ff": round(still * 1e15, 2), "drv_wiring_ff": round(DRV_WIRING * 1e15, 2),
            "headroom": {"vds": round(least[0], 4), "needed": round(least[1], 4), "at": least[2]},
            "tap_load_ff": {tap: round(value * 1e15, 2) for tap, value in loads.items()},
        },
        "bias": {
            "ladder_ua": {key: round(value * 1e6, 4) for key, value in ladder_range.items()},
            "reference_na": {key: na(value) for key, value in copy_range.items()},
            "servo_tail_na": {key: na(value) for key, value in tail_range.items()},
            "servo_tail_units": sizes["tail_nf"],
            "tolerance": REFERENCE_TOLERANCE,
            "nominal": {"ladder_ua": round(nominal["current"] * 1e6, 4), "reference_na": na(nominal["copy"]),
                        "servo_tail_na": na(nominal["tail"]),
                        "drv_v": round(nominal["drv"], 4), "buffer_bias_na": na(nominal["bias"]),
                        "x_v": round(nominal["x"], 4), "vcn_v": round(nominal["vcn"], 4),
                        "tail_v": round(nominal["tail_node"], 4), "mirror_v": round(nominal["mirror"], 4)},
        },
        "startup": {
            "least_pull_ratio": float(f"{least_pull[0]:.3g}"), "least_pull_node": least_pull[1],
            "least_pull_at": least_pull[2], "pull_ratio_min": STARTUP_PULL_RATIO,
            "pulls": {node: {"ratio": float(f"{row[0]:.3g}"), "at": row[2], "pull_na": na(row[3]),
                             "opposing_na": float(f"{row[4] * 1e9:.3g}")} for node, row in weakest.items()},
            "running_draw_na": float(f"{greatest_draw[0] * 1e9:.3g}"), "running_draw_at": greatest_draw[1],
            "running_limit_na": na(STARTUP_RUNNING_SHARE * least_ladder),
        },
    }
    return cells, predicted, found
