from pathlib import Path

import gdstk
import pytest

from fcoc import design
from fcoc.layout import block, primitives, tech

RECORD = Path(__file__).parent / "cases" / "design_record.toml"
NETS = {"d": "D", "g": "G", "s": "S"}


def on_grid(part):
    return all(tech.on_grid(v) for rect in part.shapes.rects for v in rect[1:])


def test_mos_on_grid():
    part = primitives.mos("nfet", 2.0, 0.15, 5, NETS, source_tied=False)
    assert on_grid(part)
    assert {pin.net for pin in part.pins} == {"D", "G", "S"}


def test_mos_gate_count():
    part = primitives.mos("pfet", 2.0, 0.5, 7, NETS, source_tied=True)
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
def test_mos_refuses_bad_size(w, l, message):
    with pytest.raises(primitives.LayoutError, match=message):
        primitives.mos("nfet", w, l, 2, NETS, source_tied=False)


@pytest.mark.parametrize("w, l", [(0.42, 0.15), (2.0, 0.15)])
def test_mos_accepts_minimum(w, l):
    primitives.mos("nfet", w, l, 3, NETS, source_tied=False)


@pytest.mark.parametrize("bad", [None, "2", float("nan")])
def test_mos_refuses_garbled_size(bad):
    with pytest.raises(primitives.LayoutError):
        primitives.mos("nfet", bad, 0.5, 2, NETS, source_tied=False)


@pytest.mark.parametrize("nf", [0, 1.5, None])
def test_mos_refuses_garbled_fingers(nf):
    with pytest.raises(primitives.LayoutError, match="whole number of fingers"):
        primitives.mos("nfet", 2.0, 0.5, nf, NETS, source_tied=False)


def test_short_single_finger_has_no_pin_room():
    with pytest.raises(primitives.LayoutError, match="no room"):
        primitives.mos("nfet", 2.0, 0.15, 1, NETS, source_tied=False)


def test_row_refuses_mixed_kinds():
    n = primitives.mos("nfet", 2.0, 1.0, 2, NETS, source_tied=True)
    p = primitives.mos("pfet", 2.0, 1.0, 2, NETS, source_tied=True)
    with pytest.raises(primitives.LayoutError, match="only nfet"):
        primitives.row("nfet", [n, p], "VSS")


def test_pfet_row_has_well_around_diffusion():
    part = primitives.row("pfet", [primitives.mos("pfet", 2.0, 0.5, 3, NETS, True)], "VDD")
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
