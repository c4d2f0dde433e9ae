import math
from collections import defaultdict

import gdstk

from . import tech
from .primitives import LayoutError, Part, Pin, Shapes, mos, row, via1
from .tech import snap

ROW_FINGERS = 100
ROW_GAP = 0.4
RING_CLEAR = 0.8
GROUP_GAP = 2.5
CHANNEL_MARGIN = 0.8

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
        part = mos("nfet", device.w, device.l, count, nets, source_tied=True)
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


def comparators(block):
    """Charge and discharge comparators and their bias, in three rows."""
    d = block.devices

    def dev(role, name, nets, tied):
        device = d[role]
        part = mos(device.kind, device.w, device.l, device.nf, nets, tied)
        part.name = name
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
        dev("clamp_diode", "XR1", {"d": "clamp_g", "g": "clamp_g", "s": "VOUT"}, False),
        dev("clamp", "XR3", {"d": "VSS", "g": "clamp_g", "s": "gate_p"}, False),
    ]
    output = [dev("pass_p", "XP", {"d": "VSS", "g": "gate_p", "s": "VOUT"}, True)]
    return [row("nfet", nfets, "VSS"), row("pfet", pfets, "VDD"), row("pfet", output, "VOUT")]


def track_order(pins, low):
    nets = sorted({pin.net for pin in pins}, key=lambda net: (net not in low, low.index(net) if net in low else 0, net))
    return nets


def route(shapes, pins, channel_bottom, low):
    """Met1 tracks across a channel, met2 stubs from each pin."""
    nets = track_order(pins, low)
    track_y = {net: snap(channel_bottom + CHANNEL_MARGIN + i * tech.TRACK_PITCH) for i, net in enumerate(nets)}
    stubs = defaultdict(list)
    for pin in pins:
        stubs[(pin.net, pin.x)].append(pin.y)
    segments = []
    for (net, x), ys in stubs.items():
        y_low = min(ys + [track_y[net]])
        y_high = max(ys + [track_y[net]])
        half = tech.VIA_PAD / 2
        shapes.add("met2", x - half, y_low - half, x + half, y_high + half)
        for y in set(ys + [track_y[net]]):
            via1(shapes, x, y)
        segments.append((net, x - half, y_low - half, x + half, y_high + half))
    check_spacing(segments)
    for net in nets:
        xs = [x for (name, x) in stubs if name == net]
        half = tech.MET1_TRACK / 2
        shapes.add("met1", min(xs) - half, track_y[net] - half, max(xs) + half, track_y[net] + half)
    return track_y, {net: min(x for (name, x) in stubs if name == net) for net in nets}


def check_spacing(segments):
    for i, a in enumerate(segments):
        for b in segments[i + 1:]:
            if a[0] == b[0]:
                continue
            apart_x = max(a[1], b[1]) - min(a[3], b[3])
            apart_y = max(a[2], b[2]) - min(a[4], b[4])
            if apart_x < tech.MET_SPACE and apart_y < tech.MET_SPACE:
                raise LayoutError(f"met2 stubs of {a[0]} and {b[0]} collide near x = {a[1]:.3f}")


def block_layout(design, block):
    cell_name = f"{design.name}_block_{block.name}"
    shapes = Shapes()
    pins = []

    # comparator rows, side by side
    x = 0.0
    previous_well = False
    for part in comparators(block):
        well = part.kind == "pfet"
        if well or previous_well:
            x += GROUP_GAP
        shapes.extend(part.shapes, dx=x)
        pins += [pin.moved(x, 0) for pin in part.pins]
        x = snap(x + part.bbox()[2] + GROUP_GAP)
        previous_well = well
    top_left, top_bottom, top_right, _ = shapes.bbox()

    # pass device below a routing channel, its rows about as wide as the comparators
    nets = {"d": "VDD", "g": "gate_n", "s": "VOUT"}
    pitch = block.pass_n.l + 2 * tech.LICON_GATE + tech.CONTACT
    row_fingers = max(ROW_FINGERS, int((top_right - top_left) / pitch))
    array = isolated_array(block.pass_n, nets, row_fingers)
    ax0, ay0, ax1, ay1 = array.bbox()
    low = ["VDD", "VOUT", "gate_n"]
    tracks = len({pin.net for pin in pins + array.pins})
    channel = snap(2 * CHANNEL_MARGIN + tracks * tech.TRACK_PITCH)
    clearance = tech.DNWELL_NWELL_SPACE - (ay1 - array.deep[3])
    gap = snap(max(channel, clearance + 0.5))
    dy = snap(top_bottom - gap - ay1)

    # slide the array until its stubs clear the comparators' stubs
    for step in range(400):
        dx = snap(top_left - ax0 + step * 0.5)
        trial = Shapes()
        trial.extend(shapes)
        trial.extend(array.shapes, dx=dx, dy=dy)
        moved = [pin.moved(dx, dy) for pin in array.pins]
        try:
            track_y, label_x = route(trial, pins + moved, snap(dy + ay1), low)
        except LayoutError:
            continue
        break
    else:
        raise LayoutError(f"{cell_name}: no place for the pass device's stubs")

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(cell_name)
    for layer, x0, y0, x1, y1 in trial.rects:
        number, datatype = tech.LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for net in PORTS + PROBED:
        if net not in track_y:
            raise LayoutError(f"{cell_name}: net {net} has no track to label")
        x, y = label_x[net], track_y[net]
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
