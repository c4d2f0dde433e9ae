import functools
import math
from collections import Counter, defaultdict
from pathlib import Path

import gdstk
import pytest

from fcoc import design, netlist
from fcoc.layout import block, primitives, tech

RECORD = Path(__file__).parent / "cases" / "design_record.toml"
NETS = {"d": "D", "g": "G", "s": "S"}


def on_grid(part):
    return all(tech.on_grid(v) for rect in part.shapes.rects for v in rect[1:])


def test_transistor_on_grid():
    part = primitives.transistor("nfet", 2.0, 0.15, 5, NETS, source_tied=False)
    assert on_grid(part)
    assert {pin.net for pin in part.pins} == {"D", "G", "S"}


def test_transistor_gate_count():
    part = primitives.transistor("pfet", 2.0, 0.5, 7, NETS, source_tied=True)
    gates = [r for r in part.shapes.rects if r[0] == "poly" and abs((r[3] - r[1]) - 0.5) < 1e-9]
    assert len(gates) == 7
    diff = [r for r in part.shapes.rects if r[0] == "diff"]
    assert len(diff) == 1 and diff[0][4] - diff[0][2] == pytest.approx(2.0)


@pytest.mark.parametrize("w, l, message", [
    (2.0, 0.152, "off the 0.005 um grid"),
    (2.003, 0.5, "off the 0.005 um grid"),
    (2.0, 0.145, "below the 0.15 um minimum"),
    (0.415, 0.5, "below the 0.42 um minimum"),
])
def test_transistor_refuses_bad_size(w, l, message):
    with pytest.raises(primitives.LayoutError, match=message):
        primitives.transistor("nfet", w, l, 2, NETS, source_tied=False)


@pytest.mark.parametrize("w, l", [(0.42, 0.15), (2.0, 0.15)])
def test_transistor_accepts_minimum(w, l):
    primitives.transistor("nfet", w, l, 3, NETS, source_tied=False)


@pytest.mark.parametrize("bad", [None, "2", float("nan")])
def test_transistor_refuses_garbled_size(bad):
    with pytest.raises(primitives.LayoutError):
        primitives.transistor("nfet", bad, 0.5, 2, NETS, source_tied=False)


@pytest.mark.parametrize("nf", [0, 1.5, None])
def test_transistor_refuses_garbled_fingers(nf):
    with pytest.raises(primitives.LayoutError, match="whole number of fingers"):
        primitives.transistor("nfet", 2.0, 0.5, nf, NETS, source_tied=False)


def test_short_single_finger_has_no_pin_room():
    with pytest.raises(primitives.LayoutError, match="no room"):
        primitives.transistor("nfet", 2.0, 0.15, 1, NETS, source_tied=False)


def test_row_refuses_mixed_kinds():
    n = primitives.transistor("nfet", 2.0, 1.0, 2, NETS, source_tied=True)
    p = primitives.transistor("pfet", 2.0, 1.0, 2, NETS, source_tied=True)
    with pytest.raises(primitives.LayoutError, match="only nfet"):
        primitives.row("nfet", [n, p], "VSS")


def test_pfet_row_has_well_around_diffusion():
    part = primitives.row("pfet", [primitives.transistor("pfet", 2.0, 0.5, 3, NETS, True)], "VDD")
    well = part.shapes.bbox(["nwell"])
    diff = part.shapes.bbox(["diff", "tap"])
    assert well[0] <= diff[0] - 0.18 and well[1] <= diff[1] - 0.18
    assert well[2] >= diff[2] + 0.18 and well[3] >= diff[3] + 0.18


def test_isolated_array_ring():
    device = design.Device("pass_n", "nfet", 2.0, 0.15, 150)
    part = block.isolated_array(device, {"d": "VDD", "g": "gate_n", "s": "VOUT"})
    deep = [r for r in part.shapes.rects if r[0] == "dnwell"]
    assert len(deep) == 1
    _, x0, y0, x1, y1 = deep[0]
    diff = part.shapes.bbox(["diff"])
    assert diff[0] > x0 + tech.DNWELL_RING_INSIDE and diff[3] < y1 - tech.DNWELL_RING_INSIDE
    assert sum(1 for r in part.shapes.rects if r[0] == "poly" and r[3] - r[1] == pytest.approx(0.15)) == 150


def test_stub_collision_is_refused():
    segments = [("A", 0.0, 0.0, 0.32, 5.0), ("B", 0.4, 1.0, 0.72, 2.0)]
    with pytest.raises(primitives.LayoutError, match="collide"):
        block.check_spacing(segments)
    block.check_spacing([("A", 0.0, 0.0, 0.32, 5.0), ("B", 0.46, 1.0, 0.78, 2.0)])
    block.check_spacing([("A", 0.0, 0.0, 0.32, 5.0), ("A", 0.4, 1.0, 0.72, 2.0)])


def test_block_labels(tmp_path):
    record = design.load(RECORD)
    path = block.write(record, tmp_path)[0]
    library = gdstk.read_gds(path)
    cell = library.top_level()[0]
    assert cell.name == "fcoc3_block_a"
    texts = {label.text for label in cell.labels if (label.layer, label.texttype) == tech.LABELS["met1"]}
    assert texts == set(block.PORTS + block.PROBED)
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert tech.on_grid(x) and tech.on_grid(y)


BUILT = {}


@pytest.fixture(autouse=True, scope="module")
def built(record):
    # the session's own sized design, kept for the cached drawings below
    BUILT["design"] = record


CASES = [("built", "a"), ("built", "b"), ("built", "c"), ("record", "a")]
CASE_IDS = ["design.json-a", "design.json-b", "design.json-c", "record-a"]


def designs(source):
    if source == "record":
        return design.load(RECORD)
    return BUILT["design"]


def layers(rects):
    found = defaultdict(list)
    for layer, *box in rects:
        found[layer].append(tuple(box))
    return found


@functools.cache
def drawn(source, name):
    """Rectangles of the written cell by layer, and the stubs the layout drew."""
    record = designs(source)
    draw_stubs = block.draw_stubs
    stubs = []

    def keep(shapes, found, track_y):
        stubs.extend(found)
        return draw_stubs(shapes, found, track_y)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(block, "draw_stubs", keep)
        _, cell = block.block_layout(record, record.blocks[name])
    names = {number: layer for layer, number in tech.LAYERS.items()}
    rects = []
    for polygon in cell.polygons:
        layer = names.get((polygon.layer, polygon.datatype))
        if layer is not None:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            rects.append((layer, *(round(v, 3) for v in (x0, y0, x1, y1))))
    return layers(rects), stubs


def gap(a, b):
    """Edge to edge distance of two boxes, zero or less where they touch or overlap."""
    apart_x = max(a[0], b[0]) - min(a[2], b[2])
    apart_y = max(a[1], b[1]) - min(a[3], b[3])
    if apart_x > 0 and apart_y > 0:
        return math.hypot(apart_x, apart_y)
    return max(apart_x, apart_y)


def same(a, b):
    return all(abs(u - v) < 1e-6 for u, v in zip(a, b))


def square(x, y, half):
    return (x - half, y - half, x + half, y + half)


def pad_clashes(rects, slot, x):
    """Rules broken by a new mcon and via pad at grid step x along the slot's li bar."""
    pin = (block.um(slot.x), block.um(slot.y))
    pad = square(block.um(x), pin[1], tech.VIA_PAD / 2)
    cut = square(block.um(x), block.um(slot.contact[0] + slot.contact[1]) / 2, tech.CONTACT / 2)
    bars = [r for r in rects["li"] if r[0] <= pin[0] <= r[2] and r[1] <= pin[1] <= r[3]]
    clashes = []
    if not any(bar[0] + tech.LI_END - 1e-6 <= cut[0] and cut[2] <= bar[2] - tech.LI_END + 1e-6
               and bar[1] - 1e-6 <= cut[1] and cut[3] <= bar[3] + 1e-6 for bar in bars):
        clashes.append(f"mcon at x = {block.um(x)} off its li bar")
    clashes += [f"met1 {r}" for r in rects["met1"] if not same(r, pad) and gap(pad, r) < tech.MET_SPACE - 1e-6]
    clashes += [f"mcon {r}" for r in rects["mcon"] if not same(r, cut) and gap(cut, r) < tech.MCON_SPACE - 1e-6]
    return clashes


def test_built_design_has_three_blocks():
    assert sorted(designs("built").blocks) == ["a", "b", "c"]


# gate pads along the li bar
def test_gate_pad_slides_only_where_it_clears():
    wide = primitives.transistor("nfet", 2.0, 0.5, 6, NETS, source_tied=True)
    short = primitives.transistor("nfet", 2.0, 0.15, 2, {"d": "E", "g": "F", "s": "S"}, source_tied=True)
    part = primitives.row("nfet", [wide, short], "VSS")
    rects = layers(part.shapes.rects)
    gates = [slot for slot in block.slots(part.shapes, part.pins) if slot.contact is not None]
    assert sorted(slot.net for slot in gates) == ["F", "G"]
    for slot in gates:
        slides = [span for span in slot.spans if span != (slot.x, slot.x)]
        assert slides, slot
        for start, stop in slides:
            for x in range(start, stop + 1):
                assert not pad_clashes(rects, slot, x), (slot.net, x)

        # one grid step past either end breaks a rule
        inside = {x for start, stop in slot.spans for x in range(start, stop + 1)}
        for start, stop in slides:
            for x in (start - 1, stop + 1):
                if x not in inside:
                    assert pad_clashes(rects, slot, x), (slot.net, x)


@pytest.mark.parametrize("layer, box", [("met1", (0.7, -1.0, 0.9, 1.0)), ("mcon", (0.7, 0.0, 0.87, 0.17))],
                         ids=["met1", "mcon"])
def test_gate_pad_without_room_keeps_its_own_cut(layer, box):
    shapes = primitives.Shapes()
    shapes.add("li", 0.0, 0.0, 1.0, 0.17)
    shapes.add("mcon", 0.115, 0.0, 0.285, 0.17)
    shapes.add("met1", 0.04, -0.075, 0.36, 0.245)
    pin = primitives.Pin("G", 0.2, 0.085)
    (free,) = block.slots(shapes, [pin])
    assert len(free.spans) == 2

    shapes.add(layer, *box)
    (crowded,) = block.slots(shapes, [pin])
    assert crowded.spans == [(block.grid(0.2), block.grid(0.2))]


def test_pin_without_met1_is_refused():
    shapes = primitives.Shapes()
    shapes.add("li", 0.0, 0.0, 1.0, 0.17)
    with pytest.raises(primitives.LayoutError, match="no met1 under its via"):
        block.slots(shapes, [primitives.Pin("G", 0.2, 0.085)])


def test_stub_without_a_free_spot_is_refused(monkeypatch):
    taken = [("B", 40, 0, 200, 0, None)]
    assert block.free_spot("A", 100, 300, [(40, 40)], 40, taken) is None
    assert block.free_spot("B", 100, 300, [(40, 40)], 40, taken) == 40

    groups = [block.Group("left", 100, [block.Slot("A", 40, 100, [(40, 40)])]),
              block.Group("right", 100, [block.Slot("B", 40, 150, [(40, 40)])])]
    assert block.place_stubs(groups, {"A": 300, "B": 0}, 100) is None

    monkeypatch.setattr(block, "densest", lambda groups, device: None)
    record = design.load(RECORD)
    with pytest.raises(primitives.LayoutError, match="no stack of rows"):
        block.block_layout(record, record.blocks["a"])


@pytest.mark.parametrize("source, name", CASES, ids=CASE_IDS)
def test_slid_gate_pads_clear_the_drawn_block(source, name):
    rects, stubs = drawn(source, name)
    slid = [stub for stub in stubs if stub[5] is not None]
    assert slid, "no gate pad slid, so nothing was checked"
    for net, x, _, _, y, contact in slid:
        clashes = pad_clashes(rects, block.Slot(net, x, y, [], contact), x)
        assert not clashes, (net, block.um(x), clashes)


# wells
def encloses(outer, inner, margin):
    return (outer[0] <= inner[0] - margin + 1e-6 and outer[1] <= inner[1] - margin + 1e-6
            and inner[2] + margin - 1e-6 <= outer[2] and inner[3] + margin - 1e-6 <= outer[3])


@pytest.mark.parametrize("source, name", CASES, ids=CASE_IDS)
def test_wells_keep_apart(source, name):
    rects, _ = drawn(source, name)
    (deep,) = rects["dnwell"]
    ring = [well for well in rects["nwell"] if gap(well, deep) < 0]
    wells = [well for well in rects["nwell"] if gap(well, deep) >= 0]
    assert len(ring) == 4

    # every pfet sits in a row well, so no pfet row escapes the checks below
    pfets = [diff for diff in rects["diff"] if any(gap(diff, implant) < 0 for implant in rects["psdm"])]
    assert pfets
    for diff in pfets:
        assert any(encloses(well, diff, tech.NWELL_DIFF) for well in wells), diff

    assert len(wells) >= 2
    for index, well in enumerate(wells):
        assert gap(well, deep) >= tech.DNWELL_NWELL_SPACE - 1e-6, (well, deep)
        for other in wells[index + 1:]:
            assert gap(well, other) >= tech.NWELL_SPACE - 1e-6, (well, other)


# met2 stub spacing
STUB = ("A", 0.0, 0.0, 0.32, 5.0)


@pytest.mark.parametrize("reverse", [False, True], ids=["A first", "B first"])
@pytest.mark.parametrize("side", ["beside", "above"])
def test_stub_spacing_limit(side, reverse):
    def check(net, space):
        if side == "beside":
            other = (net, 0.32 + space, 1.0, 0.64 + space, 2.0)
        else:
            other = (net, 0.0, 5.0 + space, 0.32, 6.0 + space)
        pair = [STUB, other]
        block.check_spacing(pair[::-1] if reverse else pair)

    with pytest.raises(primitives.LayoutError, match="collide"):
        check("B", tech.MET_SPACE - tech.GRID)
    check("B", tech.MET_SPACE)
    check("A", tech.MET_SPACE - tech.GRID)
    check("A", -0.1)


@pytest.mark.parametrize("reverse", [False, True], ids=["A first", "B first"])
def test_stub_spacing_refuses_a_garbled_stub(reverse):
    pair = [STUB, ("B", math.nan, 1.0, math.nan, 2.0)]
    with pytest.raises(primitives.LayoutError):
        block.check_spacing(pair[::-1] if reverse else pair)


def test_stub_spacing_refuses_a_short_stub():
    with pytest.raises((primitives.LayoutError, IndexError)):
        block.check_spacing([STUB, ("B", 0.4, 1.0, 0.72)])


# placement search
TINY_MN = design.Device("pass_n", "nfet", 2.0, 0.15, 12)


def tiny_part(kind, role, nf, nets):
    part = primitives.transistor(kind, 2.0, 0.5, nf, nets, source_tied=True)
    part.role = role
    part.name = role
    return part


def tiny_groups():
    return {
        "VSS": [tiny_part("nfet", "tail", 8, {"d": "tail", "g": "IBN", "s": "VSS"}),
                tiny_part("nfet", "mirror", 6, {"d": "VLOW", "g": "VLOW", "s": "VSS"})],
        "VDD": [tiny_part("pfet", "load", 4, {"d": "tail", "g": "gate_n", "s": "VDD"})],
    }


def drawn_area(built):
    """Area and aspect ratio of a placement once its stubs and tracks are drawn."""
    shapes, stubs, track_y = built
    block.draw_stubs(shapes, stubs, track_y)
    x0, y0, x1, y1 = shapes.bbox()
    width, height = x1 - x0, y1 - y0
    return width * height, max(width / height, height / width)


def placements(groups, device, every_split):
    """Every line width, Mn shape and slack that the search can offer, built with each split of
    the rows that routes, or with the first the search itself would keep."""
    parts = [part for members in groups.values() for part in members]
    widest = max(part.right - part.left for part in parts)
    whole = sum(part.right - part.left + primitives.DEVICE_GAP for part in parts)
    line_widths = [tech.snap(widest + i * block.WIDTH_STEP) for i in range(int(whole / block.WIDTH_STEP) + 1)]
    nets = {"d": "VDD", "g": "gate_n", "s": "VOUT"}
    arrays = [block.isolated_array(device, nets, math.ceil(device.nf / rows))
              for rows in block.array_rows(device, line_widths)]
    seen = set()
    found = []
    for line_width in line_widths:
        lines = block.lines_for(groups, line_width)
        if lines is None:
            continue
        key = repr([(line.width, [(slot.net, slot.x, slot.y) for slot in line.slots]) for line in lines])
        if key in seen:
            continue
        seen.add(key)
        for array in arrays:
            x0, _, x1, _ = array.bbox()
            for slack in block.SLACK:
                width = tech.snap(max([line.width for line in lines] + [x1 - x0]) + slack)
                capacity = math.inf if every_split else block.grid(width) // block.STUB_PITCH * block.FILL
                for above, below in block.stacks(lines, len(array.pins), capacity):
                    built = block.build(array, above, below, width)
                    if built is not None:
                        found.append(drawn_area(built))
                        if not every_split:
                            break
    return found


def test_search_keeps_the_smallest_width_and_mn_shape():
    area, _ = drawn_area(block.densest(tiny_groups(), TINY_MN))

    # slender placements are tried last on purpose
    squat = [size for size, aspect in placements(tiny_groups(), TINY_MN, False) if aspect <= block.ASPECT]
    assert squat
    assert area == pytest.approx(min(squat), abs=1e-6)


@pytest.mark.xfail(strict=False, reason=(
    "on the made-up case the search draws 15.5 x 24.615 um (381.53 um2) with both lines above the"
    " channel, while both lines below it draw 15.5 x 23.875 um (370.06 um2). The splits of one width"
    " and Mn shape are tried by even stub count, and the first that routes is kept"))
def test_search_keeps_the_smallest_split_of_rows():
    area, _ = drawn_area(block.densest(tiny_groups(), TINY_MN))
    squat = [size for size, aspect in placements(tiny_groups(), TINY_MN, True) if aspect <= block.ASPECT]
    assert squat
    assert area == pytest.approx(min(squat), abs=1e-6)


@pytest.mark.parametrize("turned", ["mn shapes", "lines"])
def test_search_ignores_the_order_of_candidates(monkeypatch, turned):
    first = block.densest(tiny_groups(), TINY_MN)
    if turned == "mn shapes":
        array_rows = block.array_rows
        monkeypatch.setattr(block, "array_rows", lambda device, widths: array_rows(device, widths)[::-1])
    else:
        lines_for = block.lines_for

        def reversed_lines(groups, width):
            lines = lines_for(groups, width)
            return None if lines is None else lines[::-1]

        monkeypatch.setattr(block, "lines_for", reversed_lines)
    second = block.densest(tiny_groups(), TINY_MN)
    assert sorted(second[0].rects) == sorted(first[0].rects)
    assert Counter(second[1]) == Counter(first[1])


# every netlist device drawn once
def instances(record, chosen):
    found = {}
    for line in netlist.block_netlist(record, chosen).splitlines():
        words = line.split()
        if words and words[0][:1].upper() == "X":
            params = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (tuple(words[1:5]), words[5], float(params["w"]), float(params["l"]),
                               int(params.get("m", 1)))
    return found


@pytest.mark.parametrize("source, name", CASES, ids=CASE_IDS)
def test_layout_places_the_netlist_devices(source, name):
    record = designs(source)
    chosen = record.blocks[name]
    expected = instances(record, chosen)
    placed = {}
    for rail, parts in block.comparator_devices(chosen).items():
        for part in parts:
            assert part.name not in placed, part.name
            gate, drain, *rest = [pin.net for pin in part.pins]
            size = chosen.devices[part.role]
            nodes = (drain, gate, rest[0] if rest else rail, rail)
            placed[part.name] = (nodes, size.model, size.w, size.l, size.nf)
    assert sorted([*placed, "XN"]) == sorted(expected)
    for device, entry in placed.items():
        assert entry == expected[device], device
    mn = chosen.devices["pass_n"]
    assert expected["XN"][1:] == (mn.model, mn.w, mn.l, mn.nf)


@pytest.mark.parametrize("source, name", CASES, ids=CASE_IDS)
def test_drawn_gate_fingers_match_the_netlist(source, name):
    record = designs(source)
    expected = Counter()
    for _, _, w, l, count in instances(record, record.blocks[name]).values():
        expected[(round(w, 3), round(l, 3))] += count
    rects, _ = drawn(source, name)
    fingers = Counter()
    for poly in rects["poly"]:
        crossed = [diff for diff in rects["diff"]
                   if poly[1] < diff[1] and diff[3] < poly[3] and diff[0] < poly[0] and poly[2] < diff[2]]
        assert len(crossed) <= 1, poly
        if crossed:
            fingers[(round(crossed[0][3] - crossed[0][1], 3), round(poly[2] - poly[0], 3))] += 1
    assert fingers == expected
