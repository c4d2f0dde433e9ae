import copy
import math
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from fcoc import design, files, netlist
from fcoc.layout import block, cell, primitives, tech

RECORD = Path(__file__).parent / "cases" / "design_record.toml"

# the servo, bias and start-up at the sizes fcoc size gave them
CELLS = {
    "servo": {
        "devices": {"input": {"kind": "nfet", "l": 4.0, "nf": 2}, "load": {"kind": "pfet", "l": 1.0, "nf": 9},
                    "tail": {"kind": "nfet", "l": 2.0, "nf": 6}, "driver": {"kind": "pfet", "l": 2.0, "nf": 32},
                    "cascode": {"kind": "nfet", "l": 1.0, "nf": 10}, "cascode_diode": {"kind": "nfet", "l": 4.0, "nf": 1},
                    "cascode_bias": {"kind": "pfet", "l": 2.0, "nf": 18},
                    "feedforward": {"kind": "nfet", "l": 2.0, "nf": 3}, "drv_capacitor": {"kind": "pfet", "l": 4.0, "nf": 8},
                    "tap_capacitor": {"kind": "nfet", "l": 2.0, "nf": 3}},
        "capacitors": {"compensation": {"w": 19.0, "l": 19.0, "units": 1}},
    },
    "bias": {"devices": {"copy": {"kind": "pfet", "l": 2.0, "nf": 8}, "diode": {"kind": "nfet", "l": 2.0, "nf": 1}}},
    "startup": {"devices": {
        "pull_down": {"kind": "nfet", "l": 1.0, "nf": 1}, "pull_up": {"kind": "pfet", "l": 0.5, "nf": 1},
        "switch": {"kind": "pfet", "l": 1.0, "nf": 1}, "release": {"kind": "nfet", "l": 1.0, "nf": 1},
        "sense": {"kind": "pfet", "l": 2.0, "nf": 1}, "sense_reset": {"kind": "nfet", "l": 1.0, "nf": 1}}},
}
PORTS = {
    "servo": {"VDD", "VSS", "VSET", "TAP", "TOP", "DRV", "NBIAS"},
    "bias": {"VDD", "VSS", "DRV", "IBN_A", "IBN_B", "IBN_C", "NBIAS"},
    "startup": {"VDD", "VSS", "DRV", "TOP"},
}
NAMES = list(CELLS)


def record_data():
    data = files.read_toml(RECORD, design.DesignError)
    for name in ("b", "c"):
        data["block"][name] = copy.deepcopy(data["block"]["a"])
    data.update(copy.deepcopy(CELLS))
    return data


@pytest.fixture(scope="module")
def record():
    return design.parse(record_data(), str(RECORD))


@pytest.fixture(scope="module")
def written(record, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    return {path.stem.removeprefix("fcoc3_"): gdstk.read_gds(path).top_level()[0]
            for path in cell.write(record, folder)}


def boxes(top, layer):
    number, datatype = tech.LAYERS[layer]
    found = []
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(tuple(round(v, 3) for v in (x0, y0, x1, y1)))
    return found


def gap(a, b):
    apart_x = max(a[0], b[0]) - min(a[2], b[2])
    apart_y = max(a[1], b[1]) - min(a[3], b[3])
    if apart_x > 0 and apart_y > 0:
        return math.hypot(apart_x, apart_y)
    return max(apart_x, apart_y)


def encloses(outer, inner, margin):
    return (outer[0] <= inner[0] - margin + 1e-9 and outer[1] <= inner[1] - margin + 1e-9
            and inner[2] + margin - 1e-9 <= outer[2] and inner[3] + margin - 1e-9 <= outer[3])


def test_every_cell_is_written(written):
    assert sorted(written) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_cell_on_grid(written, name):
    for polygon in written[name].polygons:
        for x, y in polygon.points:
            assert tech.on_grid(x) and tech.on_grid(y), (polygon.layer, x, y)


@pytest.mark.parametrize("name", NAMES)
def test_every_port_labelled_on_its_track(written, name):
    top = written[name]
    labels = [label for label in top.labels if (label.layer, label.texttype) == tech.LABELS["met1"]]
    assert Counter(label.text for label in labels) == Counter(PORTS[name])
    metal = boxes(top, "met1")
    for label in labels:
        x, y = label.origin
        assert any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in metal), label.text


def instances(record, name):
    """Netlist lines of the cell: nodes, model, w, l and count for each instance."""
    found = {}
    for line in netlist.cell_netlist(record, record.cells[name]).splitlines():
        words = line.split()
        if words and words[0][:1].upper() == "X":
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (tuple(nodes[:-1]), nodes[-1], float(params["w"]), float(params["l"]),
                               int(params.get("m", 1)))
    return found


@pytest.mark.parametrize("name", NAMES)
def test_layout_places_the_netlist_devices(record, name):
    part = record.cells[name]
    transistors, capacitors, _ = cell.instances(record, part)
    placed = {}
    for instance, role, drain, gate, source in transistors:
        size = part.devices[role]
        body = cell.RAILS[size.kind]
        placed[instance] = ((drain, gate, source, body), size.model, size.w, size.l, size.nf)
    for instance, role, top, bottom in capacitors:
        size = part.capacitors[role]
        placed[instance] = ((top, bottom), size.model, size.w, size.l, size.units)
    assert placed == instances(record, name)


@pytest.mark.parametrize("name", NAMES)
def test_drawn_gate_fingers_match_the_netlist(record, written, name):
    expected = Counter()
    for nodes, model, w, l, count in instances(record, name).values():
        if model != design.MIM_MODEL:
            expected[(w, l)] += count
    diffs = boxes(written[name], "diff")
    fingers = Counter()
    for poly in boxes(written[name], "poly"):
        crossed = [d for d in diffs if poly[1] < d[1] and d[3] < poly[3] and d[0] < poly[0] and poly[2] < d[2]]
        assert len(crossed) <= 1, poly
        if crossed:
            fingers[(round(crossed[0][3] - crossed[0][1], 3), round(poly[2] - poly[0], 3))] += 1
    assert fingers == expected


def test_pairs_share_a_row(record, monkeypatch):
    kept = []
    build = block.build

    def keep(array, above, below, width):
        built = build(array, above, below, width)
        if built is not None:
            kept.append(above + below)
        return built

    monkeypatch.setattr(block, "build", keep)
    cell.cell_layout(record, record.cells["servo"])
    gates = [Counter(pin.net for pin in part.pins) for line in kept[-1] for part, _ in line.rows]
    assert any(row["TAP"] and row["VSET"] for row in gates)
    # XS3 brings its gate and drain, XS4 its gate
    assert any(row["diode"] == 3 for row in gates)
    # the buffer's two sides share a row too
    assert any(row["vcn"] >= 2 and row["x1"] and row["x2"] for row in gates)


# the MIM
def test_servo_capm_has_the_record_size(written):
    (capm,) = boxes(written["servo"], "capm")
    assert (capm[2] - capm[0], capm[3] - capm[1]) == pytest.approx((19.0, 19.0))


@pytest.mark.parametrize("w, l, units", [(12.5, 8.0, 1), (8.0, 12.5, 1), (3.0, 2.0, 3)])
def test_capm_takes_w_along_x(w, l, units):
    _, height, (low, _) = primitives.mim_extent(w, l, units)
    part = primitives.mim_capacitor(w, l, units, ("T", low), ("B", low + tech.TRACK_PITCH))
    capms = sorted(r[1:] for r in part.shapes.rects if r[0] == "capm")
    assert len(capms) == units
    for x0, y0, x1, y1 in capms:
        assert (x1 - x0, y1 - y0) == pytest.approx((w, l))
    for left, right in zip(capms, capms[1:]):
        assert right[0] - left[2] == pytest.approx(tech.CAPM_SPACE)


def mim_rects():
    _, _, (low, high) = primitives.mim_extent(19.0, 19.0, 1)
    part = primitives.mim_capacitor(19.0, 19.0, 1, ("DRV", low), ("TOP", high))
    rects = {}
    for layer, *box in part.shapes.rects:
        rects.setdefault(layer, []).append(tuple(box))
    return rects


def test_mim_keeps_the_kit_spacings():
    rects = mim_rects()
    (capm,) = rects["capm"]
    plate = max(rects["met3"], key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    assert plate[0] <= capm[0] - tech.CAPM_MET3 + 1e-9 and plate[1] <= capm[1] - tech.CAPM_MET3 + 1e-9
    assert plate[2] >= capm[2] + tech.CAPM_MET3 - 1e-9 and plate[3] >= capm[3] + tech.CAPM_MET3 - 1e-9
    for island in rects["met3"]:
        if island != plate:
            assert gap(island, capm) >= tech.CAPM_MET3_SPACE, island
            assert gap(island, plate) >= tech.MET3_WIDE_SPACE, island
    for layer, space in (("via2", tech.CAPM_VIA2), ("met2", tech.CAPM_VIA2), ("via1", tech.CAPM_VIA2)):
        for box in rects[layer]:
            assert gap(box, capm) >= space - 1e-9, (layer, box)
    assert all(gap(box, capm) > 0 for box in rects["met1"])
    for cut in rects["via2"]:
        assert any(encloses(metal, cut, tech.VIA2_MET3) for metal in rects["met3"]), cut
    for cut in rects["via3"]:
        assert any(encloses(metal, cut, tech.VIA3_MET4) for metal in rects["met4"]), cut
    inside = [box for box in rects["via3"] if gap(box, capm) < 0]
    assert len(inside) == len(rects["via3"]) - 1
    for box in inside:
        assert min(box[0] - capm[0], box[1] - capm[1], capm[2] - box[2], capm[3] - box[3]) >= tech.CAPM_VIA3


@pytest.mark.parametrize("w, message", [
    (0.995, "below the 1.0 um minimum"),
    (1.002, "off the 0.005 um grid"),
    (float("nan"), "finite"),
    (None, "must be a number"),
    ("19", "must be a number"),
    (True, "must be a number"),
])
@pytest.mark.parametrize("side", ["w", "l"])
def test_mim_refuses_a_bad_size(side, w, message):
    size = {"w": 19.0, "l": 19.0, side: w}
    with pytest.raises(primitives.LayoutError, match=message):
        primitives.mim_extent(size["w"], size["l"], 1)


def test_mim_takes_the_minimum():
    width, height, (low, high) = primitives.mim_extent(1.0, 1.0, 1)
    assert height == pytest.approx(1.0 + 2 * tech.CAPM_MET3)
    assert width > primitives.MIM_LEFT + 1.0


@pytest.mark.parametrize("units", [0, 1.5, True, None])
def test_mim_refuses_garbled_units(units):
    with pytest.raises(primitives.LayoutError, match="whole number of capacitors"):
        primitives.mim_extent(19.0, 19.0, units)


@pytest.mark.parametrize("reverse", [False, True], ids=["top low", "top high"])
def test_mim_pins_limits(reverse):
    _, _, (low, high) = primitives.mim_extent(19.0, 19.0, 1)

    def draw(first, second):
        pins = [("DRV", first), ("TOP", second)]
        if reverse:
            pins = [("DRV", second), ("TOP", first)]
        return primitives.mim_capacitor(19.0, 19.0, 1, *pins)

    draw(low, high)
    draw(low, low + tech.TRACK_PITCH)
    with pytest.raises(primitives.LayoutError, match="outside"):
        draw(low - tech.GRID, high)
    with pytest.raises(primitives.LayoutError, match="outside"):
        draw(low, high + tech.GRID)
    with pytest.raises(primitives.LayoutError, match="closer than"):
        draw(low, low + tech.TRACK_PITCH - tech.GRID)


def test_missing_capacitor_record_fails(record):
    part = record.cells["servo"]
    bare = design.Cell(part.name, part.devices, {})
    with pytest.raises(primitives.LayoutError, match="no capacitor record for role 'compensation'"):
        cell.cell_layout(record, bare)


@pytest.mark.parametrize("garbled", [
    design.Capacitor("compensation", 19.0, float("nan"), 1),
    design.Capacitor("compensation", 19.0, 19.0, 0),
    {"w": 19.0, "l": 19.0, "units": 1},
], ids=["nan", "no units", "not a record"])
def test_garbled_capacitor_record_fails_the_layout(record, garbled):
    part = record.cells["servo"]
    with pytest.raises(primitives.LayoutError):
        cell.cell_layout(record, design.Cell(part.name, part.devices, {"compensation": garbled}))


@pytest.mark.parametrize("change, message", [
    (lambda c: c.pop("capacitors"), "missing key 'compensation'"),
    (lambda c: c["capacitors"]["compensation"].pop("w"), "missing key 'w'"),
    (lambda c: c["capacitors"]["compensation"].update(w="19"), "must be a number"),
    (lambda c: c["capacitors"]["compensation"].update(l=0.995), "below the MIM minimum"),
], ids=["no table", "no w", "text w", "small l"])
def test_garbled_capacitor_in_the_record_fails(change, message):
    data = record_data()
    change(data["servo"])
    with pytest.raises(design.DesignError, match=message):
        design.parse(data, str(RECORD))


def test_capacitor_net_without_a_track_fails(record, monkeypatch):
    monkeypatch.setattr(cell, "SERVO_CAPACITORS", [("XS7", "compensation", "x2", "nowhere")])
    with pytest.raises(primitives.LayoutError, match="nowhere has no track"):
        cell.cell_layout(record, record.cells["servo"])


def test_unknown_cell_fails(record):
    with pytest.raises(primitives.LayoutError, match="no layout for cell 'nokit'"):
        cell.cell_layout(record, design.Cell("nokit", {}, {}))
