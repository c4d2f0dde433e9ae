import math
from dataclasses import dataclass, field

from ..kit import MIN_L, MIN_W
from . import tech
from .tech import snap


class LayoutError(ValueError):
    pass


class Shapes:
    def __init__(self):
        self.rects = []

    def add(self, layer, x0, y0, x1, y1):
        if layer not in tech.LAYERS:
            raise LayoutError(f"unknown layer '{layer}'")
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise LayoutError(f"empty {layer} rectangle at ({x0}, {y0})")
        self.rects.append((layer, x0, y0, x1, y1))

    def extend(self, other, dx=0.0, dy=0.0):
        for layer, x0, y0, x1, y1 in other.rects:
            self.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)

    def bbox(self, layers=None):
        rects = [r for r in self.rects if layers is None or r[0] in layers]
        if not rects:
            return None
        return (min(r[1] for r in rects), min(r[2] for r in rects),
                max(r[3] for r in rects), max(r[4] for r in rects))


@dataclass
class Pin:
    net: str
    x: float
    y: float

    def moved(self, dx, dy):
        return Pin(self.net, snap(self.x + dx), snap(self.y + dy))


@dataclass
class Part:
    shapes: Shapes
    pins: list = field(default_factory=list)

    def bbox(self, layers=None):
        return self.shapes.bbox(layers)


def check_size(kind, w, l, nf):
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LayoutError(f"{kind}: {name} must be a number, not {value!r}")
        if not math.isfinite(value):
            raise LayoutError(f"{kind}: {name} must be finite, not {value!r}")
        if not tech.on_grid(value):
            raise LayoutError(f"{kind}: {name} = {value} um is off the {tech.GRID} um grid")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise LayoutError(f"{kind}: nf must be a whole number of fingers, not {nf!r}")
    if l < MIN_L[kind] - 1e-9:
        raise LayoutError(f"{kind}: l = {l} um is below the {MIN_L[kind]} um minimum")
    if w < MIN_W[kind] - 1e-9:
        raise LayoutError(f"{kind}: w = {w} um is below the {MIN_W[kind]} um minimum")


def via1(shapes, x, y):
    half = tech.VIA / 2
    pad = tech.VIA_PAD / 2
    shapes.add("via1", x - half, y - half, x + half, y + half)
    shapes.add("met1", x - pad, y - pad, x + pad, y + pad)
    shapes.add("met2", x - pad, y - pad, x + pad, y + pad)


def contact_row(length, size, space, margin):
    """Count and first offset of a row of cuts centred in length."""
    count = math.floor((length - 2 * margin + space) / (size + space))
    if count < 1:
        raise LayoutError(f"no room for a {size} um cut in {length} um")
    span = count * size + (count - 1) * space
    return count, snap((length - span) / 2)


# device rows share this vertical plan, so implants and rails line up
RAIL = (0.045, 0.365)
SOURCE_BUS = (0.645, 0.965)
DIFF_BOTTOM = 1.3
IMPLANT_SPLIT = 0.855
GATE_PAD_X = -0.46


def finger_pitch(l):
    return snap(l + 2 * tech.LICON_GATE + tech.CONTACT)


def diffusion_end():
    return snap(tech.LICON_DIFF_END + tech.CONTACT + tech.LICON_GATE)


@dataclass(frozen=True)
class Junctions:
    """Drain and source diffusion of one finger, as the kit's model takes them (um2 and um).

    Each perimeter carries the gate edge, which the model's permod = 1 subtracts again.
    """

    ad: float
    as_: float
    pd: float
    ps: float


def junctions(w, l, nf):
    """Diffusion of a row of nf fingers as transistor() draws it, shared for each finger.

    Even regions from the left are sources and odd ones drains; the two ends reach past the
    contacts, and each inner region lies between two gates.
    """
    end = diffusion_end()
    inner = snap(finger_pitch(l) - l)
    area = {"s": 0.0, "d": 0.0}
    field = {"s": 0.0, "d": 0.0}
    for index in range(nf + 1):
        side = "s" if index % 2 == 0 else "d"
        outer = index in (0, nf)
        length = end if outer else inner
        area[side] += length * w
        field[side] += 2 * length + (w if outer else 0.0)
    return Junctions(ad=area["d"] / nf, as_=area["s"] / nf, pd=field["d"] / nf + w, ps=field["s"] / nf + w)


def transistor(kind, w, l, nf, nets, source_tied):
    """Multi-finger MOS on the shared row plan. nets maps d, g, s."""
    check_size(kind, w, l, nf)
    shapes = Shapes()
    pitch = finger_pitch(l)
    end = diffusion_end()
    right = snap(2 * end + nf * l + (nf - 1) * (pitch - l))
    y0 = DIFF_BOTTOM
    y1 = snap(y0 + w)
    shapes.add("diff", 0, y0, right, y1)

    # gates and their bar
    bar = (y1 + 0.17, y1 + 0.50)
    bar_cut = (y1 + 0.25, y1 + 0.42)
    centres = [snap(end + i * pitch + l / 2) for i in range(nf)]
    for centre in centres:
        shapes.add("poly", centre - l / 2, y0 - tech.POLY_END, centre + l / 2, bar[1])
        shapes.add("licon", centre - 0.085, bar_cut[0], centre + 0.085, bar_cut[1])
    shapes.add("poly", end - 0.1, bar[0], right - end + 0.1, bar[1])
    shapes.add("npc", centres[0] - 0.085 - tech.NPC_MARGIN, bar_cut[0] - tech.NPC_MARGIN,
               centres[-1] + 0.085 + tech.NPC_MARGIN, bar_cut[1] + tech.NPC_MARGIN)
    gx = GATE_PAD_X
    gy = snap((bar_cut[0] + bar_cut[1]) / 2)
    shapes.add("li", gx - 0.165, bar_cut[0], centres[-1] + 0.085 + tech.LI_END, bar_cut[1])
    shapes.add("mcon", gx - 0.085, bar_cut[0], gx + 0.085, bar_cut[1])
    shapes.add("met1", gx - 0.16, gy - 0.16, gx + 0.16, gy + 0.16)

    # source and drain columns
    licons, licon_start = contact_row(w, tech.CONTACT, tech.LICON_SPACE, tech.LICON_DIFF_END)
    mcons, mcon_start = contact_row(w, tech.CONTACT, tech.MCON_SPACE, 0.1)
    mcon_low = y0 + mcon_start
    mcon_high = mcon_low + mcons * tech.CONTACT + (mcons - 1) * tech.MCON_SPACE
    drain_bus = (y1 + 0.70, y1 + 1.02)
    columns = [snap(tech.LICON_DIFF_END + 0.085 + i * pitch) for i in range(nf + 1)]
    for i, cx in enumerate(columns):
        first = y0 + licon_start
        for k in range(licons):
            ly = first + k * (tech.CONTACT + tech.LICON_SPACE)
            shapes.add("licon", cx - 0.085, ly, cx + 0.085, ly + tech.CONTACT)
        last = first + licons * tech.CONTACT + (licons - 1) * tech.LICON_SPACE
        shapes.add("li", cx - 0.085, first - tech.LI_END, cx + 0.085, last + tech.LI_END)
        for k in range(mcons):
            my = mcon_low + k * (tech.CONTACT + tech.MCON_SPACE)
            shapes.add("mcon", cx - 0.085, my, cx + 0.085, my + tech.CONTACT)
        if i % 2 == 0:
            shapes.add("met1", cx - 0.115, SOURCE_BUS[0], cx + 0.115, mcon_high + tech.MET1_MCON_END)
        else:
            shapes.add("met1", cx - 0.115, mcon_low - tech.MET1_MCON_END, cx + 0.115, drain_bus[1])

    sources = columns[0::2]
    drains = columns[1::2]
    shapes.add("met1", sources[0] - 0.115, SOURCE_BUS[0], sources[-1] + 0.115, SOURCE_BUS[1])
    shapes.add("met1", drains[0] - 0.16, drain_bus[0], drains[-1] + 0.16, drain_bus[1])
    if source_tied:
        shapes.add("met1", sources[0] - 0.115, RAIL[0], sources[-1] + 0.115, SOURCE_BUS[1])

    # stubs need 0.46 um between centres
    if not source_tied and drains[-1] - sources[0] < 0.46:
        raise LayoutError(f"{kind}: l = {l} um with nf = {nf} leaves no room between source and drain pins")
    pins = [
        Pin(nets["g"], gx, gy),
        Pin(nets["d"], drains[0] if source_tied else drains[-1], snap(sum(drain_bus) / 2)),
    ]
    if not source_tied:
        pins.append(Pin(nets["s"], sources[0], snap(sum(SOURCE_BUS) / 2)))
    part = Part(shapes, pins)
    part.diff = (0.0, right)
    part.top = drain_bus[1]
    part.left = snap(gx - 0.165)
    part.right = right
    part.kind = kind
    return part


def tap_rail(x0, x1, net, kind):
    """Substrate or well tie under a row, with its met1 rail."""
    shapes = Shapes()
    length = snap(x1 - x0)
    shapes.add("tap", x0, 0, x1, tech.TAP_HEIGHT)
    cut_y = (0.12, 0.29)
    count, start = contact_row(length, tech.CONTACT, tech.LICON_SPACE, 0.12)
    for k in range(count):
        cx = x0 + start + k * (tech.CONTACT + tech.LICON_SPACE)
        shapes.add("licon", cx, cut_y[0], cx + tech.CONTACT, cut_y[1])
    last = x0 + start + count * tech.CONTACT + (count - 1) * tech.LICON_SPACE
    shapes.add("li", x0 + start - tech.LI_END, cut_y[0], last + tech.LI_END, cut_y[1])
    count, start = contact_row(length, tech.CONTACT, tech.MCON_SPACE, 0.2)
    for k in range(count):
        cx = x0 + start + k * (tech.CONTACT + tech.MCON_SPACE)
        shapes.add("mcon", cx, cut_y[0], cx + tech.CONTACT, cut_y[1])
    shapes.add("met1", x0, RAIL[0], x1, RAIL[1])
    implant = "psdm" if kind == "nfet" else "nsdm"
    shapes.add(implant, x0 - tech.IMPLANT, -tech.IMPLANT, x1 + tech.IMPLANT, IMPLANT_SPLIT)
    return Part(shapes, [])


DEVICE_GAP = 1.2
RAIL_STUB_ROOM = 1.0


def row(kind, devices, rail_net):
    if not devices:
        raise LayoutError("a row needs at least one device")
    if any(part.kind != kind for part in devices):
        raise LayoutError(f"a {kind} row holds only {kind} devices")
    shapes = Shapes()
    pins = []
    x = RAIL_STUB_ROOM - devices[0].left
    diff_left = x
    top = 0.0
    for part in devices:
        shapes.extend(part.shapes, dx=x)
        pins += [pin.moved(x, 0) for pin in part.pins]
        top = max(top, part.top)
        diff_right = x + part.right
        x = diff_right + DEVICE_GAP - part.left
    rail_right = snap(diff_right + 0.3)
    rail = tap_rail(0.0, rail_right, rail_net, kind)
    shapes.extend(rail.shapes)
    pins.append(Pin(rail_net, 0.4, snap(sum(RAIL) / 2)))
    y1 = max(part.shapes.bbox(["diff"])[3] for part in devices)
    implant = "nsdm" if kind == "nfet" else "psdm"
    shapes.add(implant, diff_left - tech.IMPLANT, IMPLANT_SPLIT,
               diff_right + tech.IMPLANT, y1 + tech.IMPLANT)
    if kind == "pfet":
        shapes.add("nwell", -tech.NWELL_DIFF - tech.IMPLANT, -tech.NWELL_DIFF - tech.IMPLANT,
                   rail_right + tech.NWELL_DIFF + tech.IMPLANT, y1 + tech.NWELL_DIFF + 0.2)
    part = Part(shapes, pins)
    part.top = top
    part.kind = kind
    return part


def check_capacitor(w, l, units):
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LayoutError(f"capacitor: {name} must be a number, not {value!r}")
        if not math.isfinite(value):
            raise LayoutError(f"capacitor: {name} must be finite, not {value!r}")
        if not tech.on_grid(value):
            raise LayoutError(f"capacitor: {name} = {value} um is off the {tech.GRID} um grid")
        if value < tech.CAPM_MIN - 1e-9:
            raise LayoutError(f"capacitor: {name} = {value} um is below the {tech.CAPM_MIN} um minimum")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise LayoutError(f"capacitor: units must be a whole number of capacitors, not {units!r}")


# MIM landings: x from the first capm's left edge, or from the island's right edge
# the kit's KLayout deck measures capm.11 to met2, so the flange's met2 stays 0.165 um clear
PLATE_VIA = -0.35
FLANGE = 0.55                    # bottom plate met3 left of the capm
ISLAND = -1.4                    # capm.11 asks 1.34
ISLAND_WIDTH = 0.8
ISLAND_VIA3 = -0.19
ISLAND_VIA2 = -0.59
LANDING_STEP = 0.45              # via2 to the via1 under the met1 pin
LANDING_MARGIN = 0.3
PLATE_INSET = 0.07               # met4 inside the capm, via3.4 and met4.3 both met
STRAP = 0.4
MIM_LEFT = snap(LANDING_STEP - ISLAND - ISLAND_VIA2 + tech.VIA_PAD / 2)


def mim_extent(w, l, units):
    """Width and height of a MIM drawing, and the lowest and highest pin it takes."""
    check_capacitor(w, l, units)
    span = units * w + (units - 1) * tech.CAPM_SPACE
    low = tech.CAPM_MET3 + LANDING_MARGIN
    height = l + 2 * tech.CAPM_MET3
    return snap(MIM_LEFT + span + tech.CAPM_MET3), snap(height), (snap(low), snap(height - low))


def landing(shapes, x, y):
    """Via2 at (x, y) with a met2 strap to a via1 on its left; the via1 is the pin."""
    half = tech.VIA2 / 2
    pin_x = snap(x - LANDING_STEP)
    shapes.add("via2", x - half, y - half, x + half, y + half)
    shapes.add("met2", pin_x - tech.VIA_PAD / 2, y - half - tech.VIA2_MET2,
               x + half + tech.VIA2_MET2, y + half + tech.VIA2_MET2)
    via1(shapes, pin_x, y)
    return pin_x


def mim_capacitor(w, l, units, top, bottom):
    """sky130_fd_pr__cap_mim_m3_1 units in a row on one met3 bottom plate, w along x, the capm
    top plates joined in met4. top and bottom are (net, y) of the met1 pins on the left side."""
    width, height, (low, high) = mim_extent(w, l, units)
    for net, y in (top, bottom):
        if not low - 1e-9 <= y <= high + 1e-9:
            raise LayoutError(f"capacitor: pin {net} at y = {y} um lies outside {low} to {high} um")
    if abs(top[1] - bottom[1]) < tech.TRACK_PITCH - 1e-9:
        raise LayoutError(f"capacitor: pins {top[0]} and {bottom[0]} are closer than {tech.TRACK_PITCH} um")
    shapes = Shapes()
    x0 = MIM_LEFT
    y0 = tech.CAPM_MET3
    right = snap(width - tech.CAPM_MET3)
    shapes.add("met3", x0 - FLANGE, 0, width, height)

    # top plates and their contacts
    columns, column_start = contact_row(w, tech.VIA3, tech.VIA3_SPACE, tech.CAPM_VIA3)
    rows, row_start = contact_row(l, tech.VIA3, tech.VIA3_SPACE, tech.CAPM_VIA3)
    pitch = tech.VIA3 + tech.VIA3_SPACE
    for unit in range(units):
        left = snap(x0 + unit * (w + tech.CAPM_SPACE))
        shapes.add("capm", left, y0, left + w, y0 + l)
        for i in range(columns):
            for k in range(rows):
                cx = left + column_start + i * pitch
                cy = y0 + row_start + k * pitch
                shapes.add("via3", cx, cy, cx + tech.VIA3, cy + tech.VIA3)
    shapes.add("met4", x0 + PLATE_INSET, y0 + PLATE_INSET, right - PLATE_INSET, y0 + l - PLATE_INSET)

    # bottom plate pin through the flange
    bottom_x = landing(shapes, x0 + PLATE_VIA, bottom[1])

    # top plate pin: met4 strap, via3 down to a met3 island, then via2
    island = x0 + ISLAND
    y = top[1]
    half = tech.VIA3 / 2
    cut = island + ISLAND_VIA3
    shapes.add("met3", island - ISLAND_WIDTH, y - half - tech.VIA3_MET3, island, y + half + tech.VIA3_MET3)
    shapes.add("via3", cut - half, y - half, cut + half, y + half)
    shapes.add("met4", cut - half - tech.VIA3_MET4, y - STRAP / 2, x0 + PLATE_INSET + 2 * STRAP, y + STRAP / 2)
    top_x = landing(shapes, island + ISLAND_VIA2, y)

    part = Part(shapes, [Pin(top[0], top_x, y), Pin(bottom[0], bottom_x, bottom[1])])
    part.width = width
    part.height = height
    return part
