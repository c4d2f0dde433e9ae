from pathlib import Path

from .. import netlist
from . import block, tech
from .primitives import LayoutError, mim_capacitor, mim_extent, transistor
from .tech import snap

RAILS = {"nfet": "VSS", "pfet": "VDD"}
MIM_GAP = 1.0

# instance, role, drain, gate and source, as the netlists name them
SERVO = [
    ("XS1", "input", "x1", "TAP", "tail"),
    ("XS2", "input", "x2", "VSET", "tail"),
    ("XS5", "tail", "tail", "NBIAS", "VSS"),
    ("XS14", "tap_capacitor", "VSS", "TAP", "VSS"),
    ("XS8", "cascode", "diode", "vcn", "x1"),
    ("XS9", "cascode", "DRV", "vcn", "x2"),
    ("XS10", "cascode_diode", "vcn", "vcn", "tail"),
    ("XS11", "cascode_bias", "vcn", "DRV", "VDD"),
    ("XS3", "load", "diode", "diode", "VDD"),
    ("XS4", "load", "DRV", "diode", "VDD"),
    ("XS12", "feedforward", "VSS", "diode", "VSS"),
    ("XS6", "driver", "TOP", "DRV", "VDD"),
    ("XS13", "drv_capacitor", "VDD", "DRV", "VDD"),
]
STARTUP = [
    ("XU1", "pull_down", "DRV", "su", "VSS"),
    ("XU2", "pull_up", "mid", "VSS", "VDD"),
    ("XU3", "switch", "su", "sense", "mid"),
    ("XU4", "release", "su", "sense", "VSS"),
    ("XU5", "sense", "sense", "DRV", "VDD"),
    ("XU6", "sense_reset", "sense", "DRV", "TOP"),
]

# instance, role, top plate and bottom plate
SERVO_CAPACITORS = [("XS7", "compensation", "x2", "TOP")]


def instances(design, part):
    """Transistors, capacitors and ports of a cell."""
    if part.name == "servo":
        return SERVO, SERVO_CAPACITORS, ["VDD", "VSS", "VSET", "TAP", "TOP", "DRV", "NBIAS"]
    if part.name == "bias":
        references = netlist.references(design)
        copies = [(f"XB{i}", "copy", port, "DRV", "VDD") for i, port in enumerate(references + ["NBIAS"], 1)]
        diode = (f"XB{len(copies) + 1}", "diode", "NBIAS", "NBIAS", "VSS")
        return copies + [diode], [], ["VDD", "VSS", "DRV", *references, "NBIAS"]
    if part.name == "startup":
        return STARTUP, [], ["VDD", "VSS", "DRV", "TOP"]
    raise LayoutError(f"no layout for cell '{part.name}'")


def rows(part, transistors):
    """Transistors by the rail their row ties to; a source off the rail stays untied."""
    groups = {"VSS": [], "VDD": []}
    for name, role, drain, gate, source in transistors:
        if role not in part.devices:
            raise LayoutError(f"{part.name}: no device record for role '{role}'")
        size = part.devices[role]
        rail = RAILS[size.kind]
        drawn = transistor(size.kind, size.w, size.l, size.nf, {"d": drain, "g": gate, "s": source}, source == rail)
        drawn.name = name
        drawn.role = role
        groups[rail].append(drawn)
    return groups


def capacitor(part, role):
    record = (part.capacitors or {}).get(role)
    if record is None:
        raise LayoutError(f"{part.name}: no capacitor record for role '{role}'")
    return record


def extent(record):
    return mim_extent(getattr(record, "w", None), getattr(record, "l", None), getattr(record, "units", None))


def add_column(shapes, stubs, track_y, record, top, bottom):
    """The MIM right of the rows, its pins on the tracks of its plates, which run on to them."""
    ends = {}
    for net, x, *_ in stubs:
        ends[net] = max(ends.get(net, x), x)
    for net in (top, bottom):
        if net not in ends:
            raise LayoutError(f"capacitor: net {net} has no track to join")
    width, height, (low, high) = extent(record)
    x0, y0, x1, y1 = shapes.bbox()
    ys = {net: block.um(track_y[net]) for net in (top, bottom)}

    # column bottoms that keep the rows' height, and those that reach both tracks
    keep = sorted((y0, y1 - height))
    reach = (max(ys.values()) - high, min(ys.values()) - low)
    if reach[0] > reach[1] + 1e-9:
        raise LayoutError(f"capacitor: tracks of {top} and {bottom} lie {abs(ys[top] - ys[bottom]):.3f} um apart, "
                          f"more than its {high - low:.3f} um of pins")
    origin_y = snap(min(max(keep[0], reach[0]), reach[1]))
    origin_x = snap(x1 + MIM_GAP)
    column = mim_capacitor(record.w, record.l, record.units,
                           (top, snap(ys[top] - origin_y)), (bottom, snap(ys[bottom] - origin_y)))
    shapes.extend(column.shapes, dx=origin_x, dy=origin_y)
    half = tech.VIA_PAD / 2
    for pin in column.pins:
        y = ys[pin.net]
        shapes.add("met1", block.um(ends[pin.net]), y - half, pin.x + origin_x, y + half)


def cell_layout(design, part):
    cell_name = f"{design.name}_{part.name}"
    transistors, capacitors, ports = instances(design, part)
    groups = rows(part, transistors)

    # tracks cannot pass a MIM, so only one column of them fits
    if len(capacitors) > 1:
        raise LayoutError(f"{cell_name}: one capacitor can be drawn, not {len(capacitors)}")
    beside = (0.0, 0.0)
    for _, role, _, _ in capacitors:
        width, height, _ = extent(capacitor(part, role))
        beside = (MIM_GAP + width, height)

    built = block.densest(groups, None, beside)
    if built is None:
        raise LayoutError(f"{cell_name}: no stack of rows leaves room for the stubs")
    shapes, stubs, track_y = built
    label_x = block.draw_stubs(shapes, stubs, track_y)
    for _, role, top, bottom in capacitors:
        add_column(shapes, stubs, track_y, capacitor(part, role), top, bottom)
    labels = {net: (x, block.um(track_y[net])) for net, x in label_x.items()}
    return block.gds(cell_name, shapes, labels, ports)


def write(design, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for part in (design.cells or {}).values():
        library, cell = cell_layout(design, part)
        path = out_dir / f"{cell.name}.gds"
        library.write_gds(path)
        written.append(path)
    return written
