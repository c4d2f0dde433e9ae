import math
from dataclasses import dataclass, replace

import numpy as np

from ..devices import table
from ..kit import FINGER, RES_CORNERS
from . import loops, rules
from .block_sizing import (HEADROOM_VT, INPUT_L, LADDER_CURRENT, MIRROR_L, UNIT_DIVIDER, corner_pairs,
                           offset_sigma, thermal_voltage)
from .loop import FREQUENCIES, crossing
from .rules import SizingError

# one length for the loads, the driver and every copy, so that each copy follows the driver
# and the mirror load rests where the driver's gate does
P_L = 2.0
TAIL_UNITS = 1
DIODE_UNITS = 1                  # the servo tail's diode in the bias cell
SHARE = 0.010                    # the servo's share of the window error, V
PHASE_MARGIN_TARGET = 60.0       # rows hold 45 degrees; the rest covers the model and the layout
MAX_FINGERS = 16
MIM_STEP = 1.0                   # side of the square Miller capacitor, um
MIM_SMALLEST = 4.0
MIM_LARGEST = 40.0
MIM_AREA = 2e-15                 # F/um2, and the model adds 0.15 um to each side
MIM_GROWTH = 0.15
LADDER_FRINGE = 0.12e-15         # F per um of xhigh_po bar to the substrate, about; only the estimate uses it
REFERENCE_TOLERANCE = 0.10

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


@dataclass(frozen=True)
class ServoLoop:
    """Two-stage servo: the OTA into DRV, the driver into the ladder top, the Miller capacitor across it.

    gm is one input device's; the mirror returns the diode side's half after its own pole.
    """

    gm: float
    mirror_gm: float
    mirror_capacitance: float
    drv_conductance: float
    drv_capacitance: float
    miller: float
    driver_cgd: float
    driver_gm: float
    driver_gds: float
    resistances: tuple
    capacitances: tuple
    servo_index: int

    def ladder(self, s):
        """Admittance of the ladder at its top, with each tap's capacitance, and the servo tap's share of the top."""
        below = 0.0
        looking_down = []
        for resistance, capacitance in zip(self.resistances, self.capacitances):
            below = 1 / (s * capacitance + 1 / (resistance + below))
            looking_down.append(below)
        share = 1.0
        for index in range(len(self.resistances) - 1, self.servo_index, -1):
            share = share * looking_down[index - 1] / (self.resistances[index] + looking_down[index - 1])
        return 1 / looking_down[-1], share

    def gain(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        mirror = 1 / (1 + s * self.mirror_capacitance / self.mirror_gm)
        drive = self.gm / 2 * (1 + mirror)
        across = self.miller + self.driver_cgd
        admittance, share = self.ladder(s)
        a11 = self.drv_conductance + s * (self.drv_capacitance + across)
        a22 = self.driver_gds + admittance + s * across
        determinant = a11 * a22 + s * across * (self.driver_gm - s * across)
        top = (self.driver_gm - s * across) / determinant
        return drive * top * share

    def margin(self):
        gain = self.gain(FREQUENCIES)
        return crossing(np.abs(gain), np.unwrap(np.angle(gain)))


def clip(value, low=0.0, high=1.8):
    return loops.clip(value, low, high)


def sizes_for(spec):
    """Input and load fingers from the offset share, the driver and copies from the load's density."""
    side = LADDER_CURRENT / UNIT_DIVIDER * TAIL_UNITS / 2
    ratio = LADDER_CURRENT / side
    if abs(ratio - round(ratio)) > 1e-9:
        raise SizingError("servo", f"ladder current is {ratio:.3f} times a load side, not a whole number")
    for load_nf in range(1, MAX_FINGERS + 1):
        for input_nf in range(1, MAX_FINGERS + 1):
            sigma = offset_sigma(input_nf * FINGER, INPUT_L, load_nf * FINGER, P_L, 1.0)
            if 3 * sigma <= SHARE / 2:
                return {"input_nf": input_nf, "load_nf": load_nf, "driver_nf": load_nf * round(ratio),
                        "copy_nf": load_nf * round(ratio) // UNIT_DIVIDER, "sigma": sigma}
    raise SizingError("offset", f"servo: no pair of up to {MAX_FINGERS} fingers keeps 3 sigma within "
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
    loads["servo"] = gate_load(nfets, servo_block, "input", spec.vset, unit * TAIL_UNITS / 2)
    return {tap: loads[tap] for tap in ladder.taps}


def points(tables, spec):
    """Every corner, temperature, resistor corner and supply of the tables."""
    for nfet, pfet, _ in tables:
        temperature = nfet.meta["temperature"]
        for res in RES_CORNERS:
            for vdd in (spec.vdd_min, spec.vdd_max):
                yield nfet, pfet, res, vdd, f"{nfet.meta['corner']}, {temperature} C, res {res}, {vdd} V"


def operating_point(nfet, pfet, ladder, spec, sizes, res, vdd):
    """Ladder, driver and copy currents and node voltages of the live servo at one point."""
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
    tail_vgs = diode
    side = copy * TAIL_UNITS / DIODE_UNITS / 2
    vgs_in, tail_node = loops.input_bias(nfet, INPUT_L, side, sizes["input_nf"] * FINGER, spec.vset)
    tail = copy * nfet.density(MIRROR_L, tail_vgs, tail_node) / nfet.density(MIRROR_L, tail_vgs, clip(tail_vgs))
    return {"current": current, "top": top, "vsg": vsg, "drv": vdd - vsg, "copy": copy, "diode": diode,
            "tail": tail, "tail_node": tail_node, "vgs_in": vgs_in}


def systematic_offsets(nfets, pfets, which, spec, sizes, tail, drv, vdd):
    """Tap less VSET at which the mirror's pull-up on DRV equals the VSET side's pull-down, for each point.

    nfets and pfets are stacks in one order, and point n reads table which[n] of each.
    """
    nfet, pfet = nfets.select(which), pfets.select(which)
    w_in, w_load = sizes["input_nf"] * FINGER, sizes["load_nf"] * FINGER

    def excess(error):
        tap_side, set_side = loops.pair_split(nfet, INPUT_L, spec.vset + error, np.full(len(which), spec.vset),
                                              tail, w_in)
        vsg = loops.diode(pfet, tap_side, w_load, P_L)
        up = tap_side * pfet.density(P_L, vsg, loops.clip(vdd - drv)) / pfet.density(P_L, vsg, loops.clip(vsg))
        return up - set_side

    low, high = np.full(len(which), -0.05), np.full(len(which), 0.05)
    if np.any(excess(low) > 0) or np.any(excess(high) < 0):
        raise SizingError("servo", "mirror never balances within 50 mV of VSET")
    for _ in range(24):
        middle = (low + high) / 2
        rising = excess(middle) > 0
        low, high = np.where(rising, low, middle), np.where(rising, middle, high)
    return (low + high) / 2


def loop_at(nfet, pfet, ladder, spec, sizes, point, vdd, side_length, loads, res, copies):
    """Small-signal servo loop at one operating point."""
    temperature = nfet.meta["temperature"]
    w_in, w_load = sizes["input_nf"] * FINGER, sizes["load_nf"] * FINGER
    w_driver, w_copy = sizes["driver_nf"] * FINGER, sizes["copy_nf"] * FINGER
    side = point["tail"] / 2
    tail_node = point["tail_node"]
    vgs_in = point["vgs_in"]
    drv, top, vsg = point["drv"], point["top"], point["vsg"]
    gm = nfet.at("gm_w", INPUT_L, vgs_in, clip(drv - tail_node), tail_node) * w_in
    gds_in = nfet.at("gds_w", INPUT_L, vgs_in, clip(drv - tail_node), tail_node) * w_in
    load_vsg = loops.diode(pfet, side, w_load, P_L)
    gds_load = pfet.at("gds_w", P_L, load_vsg, clip(vdd - drv)) * w_load
    mirror_gm = pfet.at("gm_w", P_L, load_vsg, clip(load_vsg)) * w_load
    mirror_c = 2 * pfet.at("cgg_w", P_L, load_vsg, clip(load_vsg)) * w_load
    driver_gm = pfet.at("gm_w", P_L, vsg, clip(vdd - top)) * w_driver
    driver_gds = pfet.at("gds_w", P_L, vsg, clip(vdd - top)) * w_driver
    driver_cgd = pfet.at("cgd_w", P_L, vsg, clip(vdd - top)) * w_driver

    # DRV carries the driver, every copy and the start-up's sense copy
    drv_c = (pfet.at("cgg_w", P_L, vsg, clip(vdd - top)) - pfet.at("cgd_w", P_L, vsg, clip(vdd - top))) * w_driver
    drv_c += pfet.at("cgg_w", P_L, vsg, 0.9) * (w_copy * copies + FINGER)
    drv_c += nfet.at("cgd_w", INPUT_L, vgs_in, clip(drv - tail_node), tail_node) * w_in
    drv_c += pfet.at("cgd_w", P_L, load_vsg, clip(vdd - drv)) * w_load

    # the ladder as one resistor and one capacitor a section, the bars' own capacitance at their top
    resistances = tuple(section.resistance(res, temperature) for section in ladder.sections)
    capacitances = tuple(loads[section.top] + LADDER_FRINGE * section.bars * section.length
                         for section in ladder.sections)
    return ServoLoop(gm=gm, mirror_gm=mirror_gm, mirror_capacitance=mirror_c, drv_conductance=gds_in + gds_load,
                     drv_capacitance=drv_c, miller=mim_capacitance(side_length), driver_cgd=driver_cgd,
                     driver_gm=driver_gm, driver_gds=driver_gds, resistances=resistances,
                     capacitances=capacitances, servo_index=ladder.taps.index("servo"))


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


def headroom(pfet, sizes, point, vdd, temperature):
    """Vds of every device of the servo and bias that must stay saturated, against 4 VT."""
    drv, tail_node = point["drv"], point["tail_node"]
    load_vsg = loops.diode(pfet, point["tail"] / 2, sizes["load_nf"] * FINGER, P_L)
    return {
        "input_tap": vdd - load_vsg - tail_node,
        "input_set": drv - tail_node,
        "tail": tail_node,
        "driver": vdd - point["top"],
        "copy": vdd - point["diode"],
    }, HEADROOM_VT * thermal_voltage(temperature)


def startup_currents(nfet, pfet, spec, point, vdd):
    """Dead-state pulls against the leakage that opposes each, and the path's draw while the bias runs."""
    def current(role, vgs, vds, vsb=0.0):
        kind, length = STARTUP[role]
        made = nfet if kind == "nfet" else pfet
        return made.density(length, clip(vgs), clip(vds), clip(vsb, 0.0, 1.0)) * FINGER

    # dead: DRV at VDD, the ladder top at VSS, sense low and su high
    low = spec.vdd_min
    half = low / 2
    opposing_drv = pfet.density(P_L, 0.0, clip(low)) * FINGER * 2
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


def size(spec, loaded, ladder, blocks, report):
    """Servo, bias and start-up cells for the record, and their predictions."""
    nfets, pfets, passes = loaded
    tables = list(corner_pairs(nfets, pfets, passes))
    sizes = sizes_for(spec)
    loads = tap_loads([n for n, _, _ in tables], ladder, blocks, report, sizes, spec)
    copies = len(blocks) + 1

    found = []
    for nfet, pfet, res, vdd, place in points(tables, spec):
        point = operating_point(nfet, pfet, ladder, spec, sizes, res, vdd)
        found.append((nfet, pfet, res, vdd, place, point))

    # headroom at the lowest supply
    rooms = []
    for nfet, pfet, res, vdd, place, point in found:
        if vdd == spec.vdd_min:
            room, need = headroom(pfet, sizes, point, vdd, nfet.meta["temperature"])
            rooms += [(value, need, f"{stage} at {place}") for stage, value in room.items()]
    least = least_room(rooms)
    rules.headroom(least[0], least[1], f"servo {least[2]}")

    # systematic error of the tap and the Miller capacitor for the margin
    nfet_stack = table.stacked([n for n, _, _ in tables])
    pfet_stack = table.stacked([p for _, p, _ in tables])
    which = np.array([next(k for k, (n, _, _) in enumerate(tables) if n is row[0]) for row in found])
    columns = [np.array([row[5][key] for row in found]) for key in ("tail", "drv")]
    errors = systematic_offsets(nfet_stack, pfet_stack, which, spec, sizes, *columns,
                                np.array([row[3] for row in found]))
    worst_offset = worst_error(list(zip(errors.tolist(), [row[4] for row in found])))
    allowed = SHARE - 3 * sizes["sigma"]
    if abs(worst_offset[0]) > allowed:
        raise SizingError("servo", f"systematic tap error {worst_offset[0] * 1e3:.2f} mV at {worst_offset[1]} "
                          f"leaves less than 3 sigma of the {SHARE * 1e3:.1f} mV share")

    side_length = MIM_SMALLEST
    made_loops = [(loop_at(nfet, pfet, ladder, spec, sizes, point, vdd, side_length, loads, res, copies), place)
                  for nfet, pfet, res, vdd, place, point in found]
    while True:
        margins = []
        for made, place in made_loops:
            made = replace(made, miller=mim_capacitance(side_length))
            try:
                frequency, degrees = made.margin()
            except ValueError as error:
                raise SizingError("phase margin", f"servo at {place}: {error}") from None
            margins.append((degrees, frequency, place))
        least_margin = least_first(margins)
        if least_margin[0] >= PHASE_MARGIN_TARGET or side_length >= MIM_LARGEST:
            break
        side_length += MIM_STEP
    rules.phase_margin(least_margin[0], PHASE_MARGIN_TARGET, f"servo at {least_margin[2]}")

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
    nominal = next(point for nfet, pfet, res, vdd, place, point in found
                   if nfet.meta["corner"] == "tt" and nfet.meta["temperature"] == 27 and res == "nom"
                   and vdd == spec.vdd_min)

    cells = {
        "servo": {"devices": {
            "input": {"kind": "nfet", "l": INPUT_L, "nf": sizes["input_nf"]},
            "load": {"kind": "pfet", "l": P_L, "nf": sizes["load_nf"]},
            "tail": {"kind": "nfet", "l": MIRROR_L, "nf": TAIL_UNITS},
            "driver": {"kind": "pfet", "l": P_L, "nf": sizes["driver_nf"]},
        }, "capacitors": {"miller": {"w": side_length, "l": side_length, "units": 1}}},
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
            "miller_pf": round(mim_capacitance(side_length) * 1e12, 4),
            "headroom": {"vds": round(least[0], 4), "needed": round(least[1], 4), "at": least[2]},
            "tap_load_ff": {tap: round(value * 1e15, 2) for tap, value in loads.items()},
        },
        "bias": {
            "ladder_ua": {key: round(value * 1e6, 4) for key, value in ladder_range.items()},
            "reference_na": {key: na(value) for key, value in copy_range.items()},
            "servo_tail_na": {key: na(value) for key, value in tail_range.items()},
            "tolerance": REFERENCE_TOLERANCE,
            "nominal": {"ladder_ua": round(nominal["current"] * 1e6, 4), "reference_na": na(nominal["copy"]),
                        "servo_tail_na": na(nominal["tail"]), "drv_v": round(nominal["drv"], 4)},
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
