import math
from collections import defaultdict
from dataclasses import dataclass, replace

import gdstk

from . import tech
from .primitives import DEVICE_GAP, LayoutError, Part, Pin, Shapes, row, transistor, via1
from .tech import snap

ROW_FINGERS = 100
ROW_GAP = 0.4
RING_CLEAR = 0.8
GROUP_GAP = 2.5
CHANNEL_MARGIN = 0.8
# met2 stub centres, in grid steps like every coordinate of the stub search
STUB_PITCH = round((tech.VIA_PAD + tech.MET_SPACE) / tech.GRID)

# search for a stack of rows
WIDTH_STEP = 2.0
WIDTH_RANGE = 80.0
SLACK = (0.0, 2.0, 5.0)
SLIDE_STEP = 0.05
FILL = 0.9
STACK_TRIALS = 8
ROUTE_TRIALS = 2000

# a slender stack saves a few percent of area but lengthens every stub, so it is tried last
ASPECT = 2.0

PORTS = ["VDD", "VSS", "VOUT", "VLOW", "VHIGH", "IBN"]
PROBED = ["gate_n", "gate_p"]


def isolated_array(device, nets, row_fingers=ROW_FINGERS):
    """Mn in rows inside one isolated p-well, ring to VDD, body to VOUT."""
    rows = math.ceil(device.nf / row_fingers)
    counts = [device.nf // rows + (1 if i < device.nf % rows else 0) for i in range(rows)]
    shapes = Shapes()
    pins = []
    y = 0.0
    for count in counts:
        part = transistor("nfet", device.w, device.l, count, nets, source_tied=True)
        line = row("nfet", [part], nets["s"])
        shapes.extend(line.shapes, dy=y)
        pins += [pin.moved(0, y) for pin in line.pins]
        y = snap(y + line.top + ROW_GAP)
    x0, y0, x1, y1 = shapes.bbox()

    # ring: nwell overlaps the deep n-well edge inside and out
    inner = (x0 - RING_CLEAR, y0 - RING_CLEAR, x1 + RING_CLEAR, y1 + RING_CLEAR)
    deep = tuple(snap(v) for v in (inner[0] - tech.DNWELL_RING_INSIDE, inner[1] - tech.DNWELL_RING_INSIDE,
                                   inner[2] + tech.DNWELL_RING_INSIDE, inner[3] + tech.DNWELL_RING_INSIDE))
    outer = (deep[0] - tech.DNWELL_RING_OUTSIDE, deep[1] - tech.DNWELL_RING_OUTSIDE,
             deep[2] + tech.DNWELL_RING_OUTSIDE, deep[3] + tech.DNWELL_RING_OUTSIDE)
    shapes.add("dnwell", *deep)
    ring(shapes, "nwell", outer, inner)
    middle = snap((tech.DNWELL_RING_INSIDE - tech.DNWELL_RING_OUTSIDE - tech.TAP_HEIGHT) / 2)
    tap_outer = (deep[0] + middle, deep[1] + middle, deep[2] - middle, deep[3] - middle)
    tap_ring(shapes, tap_outer)
    pins.append(Pin("VDD", snap((tap_outer[0] + tap_outer[2]) / 2), snap(tap_outer[3] - 0.205)))
    part = Part(shapes, pins)
    part.nwell = outer
    part.deep = deep
    return part


def ring(shapes, layer, outer, inner):
    shapes.add(layer, outer[0], outer[1], outer[2], inner[1])
    shapes.add(layer, outer[0], inner[3], outer[2], outer[3])
    shapes.add(layer, outer[0], inner[1], inner[0], inner[3])
    shapes.add(layer, inner[2], inner[1], outer[2], inner[3])


def tap_ring(shapes, outer):
    """N+ tap ring 0.41 um wide with contacts down each side."""
    width = tech.TAP_HEIGHT
    inner = (outer[0] + width, outer[1] + width, outer[2] - width, outer[3] - width)
    ring(shapes, "tap", outer, inner)
    grown = tuple(v + d for v, d in zip(outer, (-tech.IMPLANT, -tech.IMPLANT, tech.IMPLANT, tech.IMPLANT)))
    shrunk = tuple(v + d for v, d in zip(inner, (tech.IMPLANT, tech.IMPLANT, -tech.IMPLANT, -tech.IMPLANT)))
    ring(shapes, "nsdm", grown, shrunk)
    cut = (0.12, 0.29)
    li_outer = (outer[0] + cut[0], outer[1] + cut[0], outer[2] - cut[0], outer[3] - cut[0])
    li_inner = (outer[0] + cut[1], outer[1] + cut[1], outer[2] - cut[1], outer[3] - cut[1])
    ring(shapes, "li", li_outer, li_inner)
    metal_outer = (outer[0] + 0.045, outer[1] + 0.045, outer[2] - 0.045, outer[3] - 0.045)
    metal_inner = (outer[0] + 0.365, outer[1] + 0.365, outer[2] - 0.365, outer[3] - 0.365)
    ring(shapes, "met1", metal_outer, metal_inner)

    # cuts along each side, clear of the corners
    for start, stop, fixed, horizontal in (
        (outer[0], outer[2], outer[1], True), (outer[0], outer[2], outer[3] - width, True),
        (outer[1], outer[3], outer[0], False), (outer[1], outer[3], outer[2] - width, False),
    ):
        for layer, space in (("licon", tech.LICON_SPACE), ("mcon", tech.MCON_SPACE)):
            pitch = tech.CONTACT + space
            position = start + 0.6
            while position + tech.CONTACT <= stop - 0.6:
                a, b = position, position + tech.CONTACT
                if horizontal:
                    shapes.add(layer, a, fixed + cut[0], b, fixed + cut[1])
                else:
                    shapes.add(layer, fixed + cut[0], a, fixed + cut[1], b)
                position += pitch


def comparator_devices(block):
    """Charge and discharge comparators and their bias, by the rail their rows tie to."""
    d = block.devices

    def dev(role, name, nets, tied):
        device = d[role]
        part = transistor(device.kind, device.w, device.l, device.nf, nets, tied)
        part.name = name
        part.role = role
        return part

    nfets = [
        dev("bias_diode", "XB0", {"d": "IBN", "g": "IBN", "s": "VSS"}, True),
        dev("charge_tail", "XC5", {"d": "tail_c", "g": "IBN", "s": "VSS"}, True),
        dev("discharge_tail", "XD9", {"d": "tail_d", "g": "IBN", "s": "VSS"}, True),
        dev("charge_input", "XC1", {"d": "load_c", "g": "VLOW", "s": "tail_c"}, False),
        dev("charge_input", "XC2", {"d": "gate_n", "g": "VOUT", "s": "tail_c"}, False),
        dev("discharge_input", "XD1", {"d": "load_h", "g": "VHIGH", "s": "tail_d"}, False),
        dev("discharge_input", "XD2", {"d": "load_o", "g": "VOUT", "s": "tail_d"}, False),
        dev("discharge_mirror", "XD7", {"d": "mirror_d", "g": "mirror_d", "s": "VSS"}, True),
        dev("discharge_mirror", "XD8", {"d": "gate_p", "g": "mirror_d", "s": "VSS"}, True),
        dev("discharge_adapt", "XDA", {"d": "tail_d", "g": "mirror_d", "s": "VSS"}, True),
        dev("charge_compensation", "XCN", {"d": "VSS", "g": "gate_n", "s": "VSS"}, True),
        dev("clamp_bias", "XR2", {"d": "clamp_g", "g": "IBN", "s": "VSS"}, True),
    ]
    pfets = [
        dev("charge_load", "XC3", {"d": "load_c", "g": "load_c", "s": "VDD"}, True),
        dev("charge_load", "XC4", {"d": "gate_n", "g": "load_c", "s": "VDD"}, True),
        dev("discharge_load", "XD3", {"d": "load_h", "g": "load_h", "s": "VDD"}, True),
        dev("discharge_load", "XD4", {"d": "load_o", "g": "load_o", "s": "VDD"}, True),
        dev("discharge_load", "XD5", {"d": "gate_p", "g": "load_h", "s": "VDD"}, True),
        dev("discharge_load", "XD6", {"d": "mirror_d", "g": "load_o", "s": "VDD"}, True),
        dev("compensation", "XCC", {"d": "VDD", "g": "gate_p", "s": "VDD"}, True),
    ]

    # the clamp's pfets sit in wells tied to their sources, so neither sees body effect
    output = [
        dev("pass_p", "XP", {"d": "VSS", "g": "gate_p", "s": "VOUT"}, True),
        dev("clamp_diode", "XR1", {"d": "clamp_g", "g": "clamp_g", "s": "VOUT"}, True),
    ]
    clamp = [dev("clamp", "XR3", {"d": "VSS", "g": "clamp_g", "s": "gate_p"}, True)]
    return {"VSS": nfets, "VDD": pfets, "VOUT": output, "gate_p": clamp}


def grid(value):
    return int(round(value / tech.GRID))


def um(value):
    return snap(value * tech.GRID)


@dataclass
class Slot:
    """A pin and the stretches of its bar where its via may sit, in grid steps."""
    net: str
    x: int
    y: int
    spans: list
    contact: tuple = None

    def moved(self, dx, dy):
        contact = None if self.contact is None else (self.contact[0] + dy, self.contact[1] + dy)
        return Slot(self.net, self.x + dx, self.y + dy, [(a + dx, b + dx) for a, b in self.spans], contact)


def subtract(low, high, blocked):
    """Closed stretches of [low, high] outside the open intervals in blocked."""
    spans = []
    for start, stop in sorted(blocked):
        if start > low:
            spans.append((low, min(start, high)))
        low = max(low, stop)
        if low > high:
            break
    if low <= high:
        spans.append((low, high))
    return [(a, b) for a, b in spans if a <= b]


def slots(shapes, pins):
    """Where each pin's via may go: along the met1 bar under it, or along the li bar
    under a bare gate pad where a new mcon and pad keep their spacing."""
    half = grid(tech.VIA_PAD / 2)
    cut = grid(tech.CONTACT / 2)
    space = grid(tech.MET_SPACE)
    cut_space = grid(tech.MCON_SPACE)
    rects = defaultdict(list)
    for layer, x0, y0, x1, y1 in shapes.rects:
        if layer in ("met1", "li", "mcon"):
            rects[layer].append((grid(x0), grid(y0), grid(x1), grid(y1)))
    found = []
    for pin in pins:
        x, y = grid(pin.x), grid(pin.y)
        under = [r for r in rects["met1"] if r[0] <= x <= r[2] and r[1] <= y - half and y + half <= r[3]]
        if not under:
            raise LayoutError(f"pin {pin.net} at ({pin.x}, {pin.y}) has no met1 under its via")
        bar = max(under, key=lambda r: r[2] - r[0])
        if bar[2] - bar[0] > 2 * half:
            found.append(Slot(pin.net, x, y, [(bar[0] + half, bar[2] - half)]))
            continue
        strips = [r for r in rects["li"] if r[0] <= x <= r[2] and r[1] <= y <= r[3]]
        if not strips:
            found.append(Slot(pin.net, x, y, [(x, x)]))
            continue
        strip = max(strips, key=lambda r: r[2] - r[0])
        blocked = [(x - 2 * half - space, x), (x, x + 2 * half + space)]
        for r in rects["met1"]:
            if r != bar and max(r[1], y - half) - min(r[3], y + half) < space:
                blocked.append((r[0] - space - half, r[2] + space + half))
        for r in rects["mcon"]:
            own = r[0] <= x <= r[2] and r[1] <= y <= r[3]
            if not own and max(r[1], strip[1]) - min(r[3], strip[3]) < cut_space:
                blocked.append((r[0] - cut_space - cut, r[2] + cut_space + cut))
        end = cut + grid(tech.LI_END)
        spans = subtract(strip[0] + end, strip[2] - end, blocked) + [(x, x)]
        found.append(Slot(pin.net, x, y, spans, (strip[1], strip[3])))
    return found


class Line:
    """Rows side by side at one height, placed as a whole."""

    def __init__(self, rows):
        self.rows = []
        x = 0.0
        for part in rows:
            x0 = part.bbox()[0]
            if self.rows:
                x += GROUP_GAP
            self.rows.append((part, snap(x - x0)))
            x = snap(x + part.bbox()[2] - x0)
        self.width = x
        self.well = any(part.kind == "pfet" for part, _ in self.rows)
        self.bottom = min(part.bbox()[1] for part, _ in self.rows)
        self.top = max(part.bbox()[3] for part, _ in self.rows)
        self._slots = None

    @property
    def shapes(self):
        shapes = Shapes()
        for part, dx in self.rows:
            shapes.extend(part.shapes, dx=dx)
        return shapes

    @property
    def slots(self):
        if self._slots is None:
            pins = [pin.moved(dx, 0) for part, dx in self.rows for pin in part.pins]
            self._slots = slots(self.shapes, pins)
        return self._slots


def row_width(kind, parts):
    x0, _, x1, _ = row(kind, parts, "VSS").bbox()
    return x1 - x0


def pack(kind, parts, width):
    """Devices into as few rows as fit the width, evened out longest first.
    Devices of one role stay side by side, so pairs and mirrors share a row."""
    overhead = row_width(kind, parts[:1]) - (parts[0].right - parts[0].left)
    room = width - overhead + DEVICE_GAP
    units = defaultdict(list)
    for index, part in enumerate(parts):
        units[part.role].append(index)
    units = list(units.values())
    sizes = [sum(parts[i].right - parts[i].left + DEVICE_GAP for i in unit) for unit in units]
    if max(sizes) > room:
        return None
    order = sorted(range(len(units)), key=lambda u: -sizes[u])
    for count in range(math.ceil(sum(sizes) / room), len(units) + 1):
        bins = [[] for _ in range(count)]
        loads = [0.0] * count
        for u in order:
            target = min(range(count), key=lambda b: loads[b])
            bins[target] += units[u]
            loads[target] += sizes[u]
        if max(loads) <= room:
            return [[parts[i] for i in sorted(b)] for b in bins if b]
    return None


def lines_for(groups, width):
    """Comparator rows packed into lines no wider than width, each own-well row beside the narrowest."""
    packed = {}
    for rail, parts in groups.items():
        packed[rail] = pack("nfet" if rail == "VSS" else "pfet", parts, width)
        if packed[rail] is None:
            return None
    rows = [[row("nfet", parts, "VSS")] for parts in packed["VSS"]]
    rows += [[row("pfet", parts, "VDD")] for parts in packed["VDD"]]
    wells = [row("pfet", parts, rail) for rail in groups if rail not in ("VSS", "VDD") for parts in packed[rail]]
    for part in wells:
        used = [Line(line + [part]).width for line in rows]
        best = min(range(len(rows)), key=lambda i: used[i])
        if used[best] <= width:
            rows[best].append(part)
        else:
            rows.append([part])
    return [Line(line) for line in rows]


def order_side(lines, next_to_array):
    """Lines of one side with n-wells apart, and none beside the array's ring."""
    wells = [line for line in lines if line.well]
    plain = [line for line in lines if not line.well]
    needed = len(wells) if next_to_array else len(wells) - 1
    if len(plain) < max(needed, 0):
        return None
    ordered = []
    while wells or plain:
        if wells and (not ordered or not ordered[-1].well):
            ordered.append(wells.pop(0))
        else:
            ordered.append(plain.pop(0))
    if next_to_array and ordered and ordered[-1].well:
        return None
    return ordered


def stacks(lines, array_pins, capacity, next_to_array=True):
    """Splits of the lines above and below the channel, most even stub count first."""
    counts = [len(line.slots) for line in lines]
    found = []
    for mask in range(2 ** len(lines)):
        below = [i for i in range(len(lines)) if mask >> i & 1]
        above = [i for i in range(len(lines)) if not mask >> i & 1]
        load = max(sum(counts[i] for i in above), array_pins + sum(counts[i] for i in below))
        if load > capacity:
            continue
        found.append((load, mask, above, below))
    found.sort()
    tried = 0
    for load, _, above, below in found:
        top = order_side([lines[i] for i in above], False)
        bottom = order_side([lines[i] for i in below], next_to_array)
        if top is None or bottom is None:
            continue
        yield top, bottom
        tried += 1
        if tried == STACK_TRIALS:
            return


def track_order(sides):
    """Nets drawn only from below sit low, nets drawn only from above sit high."""
    def rank(net):
        return ("above" in sides[net]) + ("below" not in sides[net])
    return sorted(sides, key=lambda net: (rank(net), net))


def clash(net, x, low, high, segment):
    # stubs of one net share an x or keep full spacing, as a narrow gap between them is a met2 error
    other, position, other_low, other_high = segment[:4]
    if max(low, other_low) - min(high, other_high) >= STUB_PITCH:
        return False
    if other == net and x == position:
        return False
    return abs(x - position) < STUB_PITCH


def free_spot(net, low, high, spans, preferred, placed):
    near = [s for s in placed if max(low, s[2]) - min(high, s[3]) < STUB_PITCH]
    candidates = {preferred}
    for start, stop in spans:
        candidates.update((start, stop))
    for segment in near:
        candidates.update((segment[1] - STUB_PITCH, segment[1] + STUB_PITCH, segment[1]))
    inside = [x for x in candidates if any(start <= x <= stop for start, stop in spans)]
    for x in sorted(inside, key=lambda x: (abs(x - preferred), x)):
        if not any(clash(net, x, low, high, segment) for segment in near):
            return x
    return None


class Group:
    """A line or the array, slid as a whole; its least movable pins are placed first."""

    def __init__(self, name, width, members):
        self.name = name
        self.width = width
        self.slots = sorted(members, key=lambda s: (sum(b - a for a, b in s.spans), s.x))


def fit(group, dx, track_y, placed):
    local = []
    for slot in group.slots:
        low, high = sorted((slot.y, track_y[slot.net]))
        spans = [(a + dx, b + dx) for a, b in slot.spans]
        x = free_spot(slot.net, low, high, spans, slot.x + dx, placed + local)
        if x is None:
            return None
        contact = slot.contact if x != slot.x + dx else None
        local.append((slot.net, x, low, high, slot.y, contact))
    return local


def place_stubs(groups, track_y, width):
    """Offsets for every group so that no two met2 stubs of different nets come closer than a via pad and space."""
    order = sorted(groups, key=lambda g: (width - g.width, -len(g.slots)))
    step = grid(SLIDE_STEP)
    budget = [ROUTE_TRIALS]

    def search(index, placed, offsets):
        if index == len(order):
            return placed, offsets
        group = order[index]
        for dx in range(0, width - group.width + 1, step):
            budget[0] -= 1
            if budget[0] < 0:
                return None
            local = fit(group, dx, track_y, placed)
            if local is None:
                continue
            found = search(index + 1, placed + local, {**offsets, group.name: dx})
            if found is not None:
                return found
        return None

    return search(0, [], {})


def build(array, above, below, width):
    """Heights of lines, channel and array, then the stubs; None if the stubs do not fit.
    A cell without an array passes None and starts with its lowest line."""
    # array at the bottom, the lower lines over it
    placed = []
    if array is None:
        y = -ROW_GAP
    else:
        ax0, ay0, ax1, ay1 = array.bbox()
        shift = snap(-ay0)
        y = snap(ay1 - ay0)
    for line in reversed(below):
        origin = snap(y + ROW_GAP - line.bottom)
        placed.append((line, origin))
        y = snap(origin + line.top)

    # channel, then the upper lines
    sides = defaultdict(set)
    for pin in array.pins if array else []:
        sides[pin.net].add("below")
    for line in below:
        for slot in line.slots:
            sides[slot.net].add("below")
    for line in above:
        for slot in line.slots:
            sides[slot.net].add("above")
    order = track_order(sides)
    channel = snap(2 * CHANNEL_MARGIN + len(order) * tech.TRACK_PITCH)
    if array is not None and not below:
        clearance = tech.DNWELL_NWELL_SPACE - (ay1 - array.deep[3])
        channel = snap(max(channel, clearance + 0.5))
    track_y = {net: grid(y + CHANNEL_MARGIN + i * tech.TRACK_PITCH) for i, net in enumerate(order)}
    y = snap(y + channel)
    for line in above:
        origin = snap(y - line.bottom)
        placed.append((line, origin))
        y = snap(origin + line.top + ROW_GAP)

    # stubs, every line and the array slid sideways until they clear
    groups = []
    if array is not None:
        array_slots = [s.moved(-grid(ax0), grid(shift)) for s in slots(array.shapes, array.pins)]
        groups.append(Group("array", grid(ax1 - ax0), array_slots))
    for index, (line, origin) in enumerate(placed):
        groups.append(Group(index, grid(line.width), [s.moved(0, grid(origin)) for s in line.slots]))
    found = place_stubs(groups, track_y, grid(width))
    if found is None:
        return None
    stubs, offsets = found

    shapes = Shapes()
    if array is not None:
        shapes.extend(array.shapes, dx=um(offsets["array"]) - ax0, dy=shift)
    for index, (line, origin) in enumerate(placed):
        shapes.extend(line.shapes, dx=um(offsets[index]), dy=origin)
    return shapes, stubs, track_y


def draw_stubs(shapes, stubs, track_y):
    """Met2 stubs with a via at each end, met1 tracks between them."""
    ends = defaultdict(set)
    cut = tech.CONTACT / 2
    for net, x, low, high, y, contact in stubs:
        ends[(net, um(x))].update((um(y), um(track_y[net])))
        if contact is not None:
            middle = um(contact[0] + contact[1]) / 2
            shapes.add("mcon", um(x) - cut, middle - cut, um(x) + cut, middle + cut)
    half = tech.VIA_PAD / 2
    segments = []
    for (net, x), ys in ends.items():
        shapes.add("met2", x - half, min(ys) - half, x + half, max(ys) + half)
        for y in ys:
            via1(shapes, x, y)
        segments.append((net, x - half, min(ys) - half, x + half, max(ys) + half))
    check_spacing(segments)
    label_x = {}
    for net, y in track_y.items():
        xs = [x for (name, x) in ends if name == net]
        if not xs:
            continue
        shapes.add("met1", min(xs) - half, um(y) - half, max(xs) + half, um(y) + half)
        label_x[net] = min(xs)
    return label_x


def check_spacing(segments):
    for segment in segments:
        if len(segment) != 5 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in segment[1:]):
            raise LayoutError(f"met2 stub {segment!r} is not a net and four finite coordinates")
    for i, a in enumerate(segments):
        for b in segments[i + 1:]:
            if a[0] == b[0]:
                continue
            apart_x = max(a[1], b[1]) - min(a[3], b[3])
            apart_y = max(a[2], b[2]) - min(a[4], b[4])
            if apart_x < tech.MET_SPACE - 1e-9 and apart_y < tech.MET_SPACE - 1e-9:
                raise LayoutError(f"met2 stubs of {a[0]} and {b[0]} collide near x = {a[1]:.3f}")


def array_rows(device, widths):
    """Row counts of Mn that bring its array within each of the widths."""
    pitch = device.l + 2 * tech.LICON_GATE + tech.CONTACT
    x0, _, x1, _ = isolated_array(replace(device, nf=1), {"d": "D", "g": "G", "s": "S"}).bbox()
    counts = {1}
    for width in widths:
        fingers = max(1, int((width - (x1 - x0)) / pitch) + 1)
        counts.add(math.ceil(device.nf / fingers))
    return sorted(counts)


def densest(groups, device=None, beside=(0.0, 0.0)):
    """Every width and Mn shape, smallest area first, until the stubs fit. Without a device
    there is no array; beside is the width and height of a column to be drawn right of the rows."""
    parts = [part for members in groups.values() for part in members]
    widest = max(part.right - part.left for part in parts)
    whole = sum(part.right - part.left + DEVICE_GAP for part in parts)
    widths = [snap(widest + i * WIDTH_STEP) for i in range(int(min(WIDTH_RANGE, whole) / WIDTH_STEP) + 1)]
    if device is None:
        nets = {}
        arrays = [None]
    else:
        nets = {"d": "VDD", "g": "gate_n", "s": "VOUT"}
        arrays = [isolated_array(device, nets, math.ceil(device.nf / rows)) for rows in array_rows(device, widths)]
    tracks = len({pin.net for part in parts for pin in part.pins} | set(nets.values()) | set(groups))

    ranked = []
    for line_width in widths:
        lines = lines_for(groups, line_width)
        if lines is None:
            continue
        for index, array in enumerate(arrays):
            ax0, ay0, ax1, ay1 = array.bbox() if array else (0.0, 0.0, 0.0, 0.0)
            height = ay1 - ay0 + sum(line.top - line.bottom + ROW_GAP for line in lines)
            height += 2 * CHANNEL_MARGIN + tracks * tech.TRACK_PITCH
            for slack in SLACK:
                width = snap(max([line.width for line in lines] + [ax1 - ax0]) + slack)
                outer_width, outer_height = width + beside[0], max(height, beside[1])
                slender = max(outer_width / outer_height, outer_height / outer_width) > ASPECT
                ranked.append((slender, snap(outer_width * outer_height), index, width, lines))
    ranked.sort(key=lambda c: c[:4])

    for _, _, index, width, lines in ranked:
        array = arrays[index]
        capacity = grid(width) // STUB_PITCH * FILL
        for above, below in stacks(lines, len(array.pins) if array else 0, capacity, array is not None):
            built = build(array, above, below, width)
            if built is not None:
                return built
    return None


def block_layout(design, block):
    cell_name = f"{design.name}_block_{block.name}"
    built = densest(comparator_devices(block), block.devices["pass_n"])
    if built is None:
        raise LayoutError(f"{cell_name}: no stack of rows leaves room for the stubs")
    shapes, stubs, track_y = built
    label_x = draw_stubs(shapes, stubs, track_y)
    return gds(cell_name, shapes, {net: (x, um(track_y[net])) for net, x in label_x.items()}, PORTS + PROBED)


def gds(cell_name, shapes, labels, nets):
    """A GDS library of one cell, each of nets labelled on met1 where labels puts it."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(cell_name)
    for layer, x0, y0, x1, y1 in shapes.rects:
        number, datatype = tech.LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for net in nets:
        if net not in labels:
            raise LayoutError(f"{cell_name}: net {net} has no track to label")
        x, y = labels[net]
        number, datatype = tech.LABELS["met1"]
        cell.add(gdstk.Label(net, (x, y), layer=number, texttype=datatype))
        pin_layer, pin_type = tech.PINS["met1"]
        half = tech.VIA_PAD / 2
        cell.add(gdstk.rectangle((x - half, y - half), (x + half, y + half), layer=pin_layer, datatype=pin_type))
    return library, cell


def write(design, out_dir):
    from pathlib import Path

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for block in design.blocks.values():
        library, cell = block_layout(design, block)
        path = out_dir / f"{cell.name}.gds"
        library.write_gds(path)
        written.append(path)
    return written
