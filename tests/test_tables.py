import shutil
from pathlib import Path

import numpy as np
import pytest

from fcoc.devices import sweep, table, worst
from fcoc.sim import raw, runner

CASES = Path(__file__).parent / "cases" / "tables"


@pytest.fixture(scope="module")
def nfet():
    return table.load(CASES / "nfet_tt_27.npz")


@pytest.fixture(scope="module")
def pfet():
    return table.load(CASES / "pfet_tt_27.npz")


def operating_point(device, vgs, vds, vsb, length, folder):
    sign = 1 if device == "nfet" else -1
    model = sweep.MODELS[device]
    deck = "\n".join([
        f"* {device} operating point",
        f".lib {sweep.library()} tt",
        ".option temp=27",
        f"vg g 0 {sign * vgs}",
        f"vd d 0 {sign * vds}",
        f"vb b 0 {-sign * vsb}",
        f"xq d g 0 b {model} w=2 l={length}",
        ".control",
        "op",
        f"let drain = abs(@m.xq.m{model}[id])",
        f"let transconductance = @m.xq.m{model}[gm]",
        "echo \"drain = $&drain\"",
        "echo \"transconductance = $&transconductance\"",
        ".endc",
        ".end",
        "",
    ])
    result = runner.run([runner.Job(f"op_{device}", deck)], folder)[0]
    values = {}
    for line in result.log.splitlines():
        name, _, number = line.partition(" = ")
        if name in ("drain", "transconductance"):
            values[name] = float(number)
    assert set(values) == {"drain", "transconductance"}, result.log
    return values


@pytest.mark.parametrize("device, vgs, vds, vsb, length", [
    ("nfet", 0.45, 0.8, 0.2, 1.0),
    ("pfet", 0.80, 0.7, 0.4, 0.15),
])
def test_table_point_matches_direct_operating_point(device, vgs, vds, vsb, length, tmp_path):
    made = table.load(CASES / f"{device}_tt_27.npz")
    direct = operating_point(device, vgs, vds, vsb, length, tmp_path)
    assert made.density(length, vgs, vds, vsb) == pytest.approx(direct["drain"] / 2.0, rel=0.01)
    assert made.at("gm_w", length, vgs, vds, vsb) == pytest.approx(direct["transconductance"] / 2.0, rel=0.01)


def test_interpolation_between_points(nfet):
    low = nfet.density(1.0, 0.45, 0.8)
    high = nfet.density(1.0, 0.475, 0.8)
    middle = nfet.density(1.0, 0.4625, 0.8)
    assert low < middle < high
    assert middle == pytest.approx(np.sqrt(low * high), rel=1e-6)


def test_vgs_for_inverts_density(nfet, pfet):
    for made in (nfet, pfet):
        vgs = made.vgs_for(10e-9, 1.0, 0.8)
        assert made.density(1.0, vgs, 0.8) == pytest.approx(10e-9, rel=1e-3)


def test_weak_inversion_reached(nfet, pfet):
    for made in (nfet, pfet):
        assert made.data["id_w"][:, 0, :, 0].min() < 1e-12
        assert 20 < made.gm_id(1.0, made.vgs_for(1e-9, 1.0, 0.8), 0.8) < 40


@pytest.mark.parametrize("axis, inside, outside", [
    ("l", 0.15, 0.149), ("l", 1.0, 1.001),
    ("vgs", 0.0, -0.001), ("vgs", 1.8, 1.801),
    ("vds", 0.6, 0.599), ("vds", 0.9, 0.901),
    ("vsb", 0.0, -0.001), ("vsb", 0.4, 0.401),
])
def test_query_past_each_edge_fails(nfet, axis, inside, outside):
    point = {"l": 1.0, "vgs": 0.5, "vds": 0.8, "vsb": 0.2}
    nfet.density(**dict(point, **{axis: inside}))
    with pytest.raises(table.OutOfGrid, match=axis):
        nfet.density(**dict(point, **{axis: outside}))


def test_density_outside_swept_range_fails(nfet):
    top = nfet.density(1.0, 1.8, 0.8)
    nfet.vgs_for(top * 0.999, 1.0, 0.8)
    with pytest.raises(table.OutOfGrid):
        nfet.vgs_for(top * 1.01, 1.0, 0.8)
    with pytest.raises(table.OutOfGrid):
        nfet.vgs_for(1e-16, 1.0, 0.8)
    with pytest.raises(table.TableError):
        nfet.vgs_for(-1e-9, 1.0, 0.8)


def scaled(made, corner, temperature, factor):
    data = {q: made.data[q] * (factor if q == "id_w" else 1.0) for q in table.QUANTITIES}
    meta = dict(made.meta, corner=corner, temperature=temperature)
    return table.Table(meta, dict(made.axes), data)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_case_picks_right_in_both_orders(nfet, order):
    weak = scaled(nfet, "alpha", -40, 0.5)
    strong = scaled(nfet, "beta", 85, 2.0)
    tables = [weak, strong] if order == 0 else [strong, weak]
    assert worst.least_density(tables, 1.0, 0.5, 0.8).corner == "alpha"
    assert worst.largest_vgs(tables, 10e-9, 1.0, 0.8).corner == "alpha"
    assert worst.smallest_vgs(tables, 10e-9, 1.0, 0.8).corner == "beta"
    assert worst.greatest(tables, lambda made: made.density(1.0, 0.5, 0.8)).corner == "beta"


def test_worst_case_over_committed_slices():
    tables = [table.load(path) for path in sorted(CASES.glob("nfet_*.npz"))]
    pick = worst.least_density(tables, 0.15, 0.55, 0.6)
    assert (pick.corner, pick.temperature) == ("fs", -40)


def test_missing_table_fails(tmp_path):
    with pytest.raises(table.TableError, match="no such table"):
        table.load(tmp_path / "nfet_tt_27.npz")
    with pytest.raises(table.TableError, match="no nfet tables"):
        table.load_all(tmp_path, "nfet")


def test_incomplete_set_of_tables_fails(tmp_path):
    # the committed slices hold nfet at fs, -40 C and at tt, 27 C, so tt at -40 C and fs at 27 C are missing
    for path in CASES.glob("nfet_*.npz"):
        (tmp_path / path.name).write_bytes(path.read_bytes())
    with pytest.raises(table.TableError, match="no nfet table at fs 27 C, tt -40 C"):
        table.load_all(tmp_path, "nfet", corners=("tt", "fs"), temperatures=(-40, 27))
    with pytest.raises(table.TableError, match="is not in the sweep"):
        table.load_all(tmp_path, "nfet", corners=("fs",), temperatures=(-40,))


def test_complete_set_of_tables_loads(tmp_path):
    path = CASES / "nfet_fs_-40.npz"
    (tmp_path / path.name).write_bytes(path.read_bytes())
    loaded = table.load_all(tmp_path, "nfet", corners=("fs",), temperatures=(-40,))
    assert [(made.meta["corner"], made.meta["temperature"]) for made in loaded] == [("fs", -40)]


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "nfet_tt_27.npz"
    data = (CASES / "nfet_tt_27.npz").read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(table.TableError, match="not a readable table"):
        table.load(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nfet_tt_27.npz"
    path.write_bytes(b"this is not a table\n" * 20)
    with pytest.raises(table.TableError, match="not a readable table"):
        table.load(path)


@pytest.mark.parametrize("damage, message", [
    (lambda made: made.data.pop("gm_w"), "'gm_w' missing"),
    (lambda made: made.data.__setitem__("id_w", made.data["id_w"][:, :, :, :-1]), "shape"),
    (lambda made: made.data["vth"].__setitem__((0, 0, 0, 0), np.nan), "not finite"),
    (lambda made: made.meta.pop("corner"), "metadata lacks 'corner'"),
    (lambda made: made.axes.__setitem__("vgs", made.axes["vgs"][::-1]), "rising"),
])
def test_damaged_contents_fail(nfet, tmp_path, damage, message):
    made = table.Table.__new__(table.Table)
    made.meta = dict(nfet.meta)
    made.axes = {axis: values.copy() for axis, values in nfet.axes.items()}
    made.data = {q: values.copy() for q, values in nfet.data.items()}
    damage(made)
    with pytest.raises(table.TableError, match=message):
        table.check(made, "damaged")


def test_save_and_load_round_trip(nfet, tmp_path):
    table.save(nfet, tmp_path / "copy.npz")
    again = table.load(tmp_path / "copy.npz")
    assert again.meta == nfet.meta
    assert again.density(1.0, 0.5, 0.8) == pytest.approx(nfet.density(1.0, 0.5, 0.8), rel=1e-6)


def test_one_model_load_per_table():
    deck = sweep.deck("nfet", "ss", -40, 2.0)
    assert deck.count(".lib ") == 1
    instances = [line for line in deck.splitlines() if line.startswith("xm")]
    assert len(instances) == len(sweep.GRID["l"]) * len(sweep.GRID["vsb"])
    assert all("w=2.0" in line for line in instances)


def test_truncated_raw_fails(tmp_path):
    source = tmp_path / "whole.raw"
    header = "Title: t\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(g)\tvoltage\n\t1\tv(d)\tvoltage\nBinary:\n"
    body = np.arange(6, dtype="<f8").tobytes()
    source.write_bytes(header.encode() + body)
    assert list(raw.read(source)["v(d)"]) == [1.0, 3.0, 5.0]
    cut = tmp_path / "cut.raw"
    cut.write_bytes(header.encode() + body[:-8])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(cut)
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")


def test_failed_job_is_reported(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    job = runner.Job("broken", "* broken deck\nxq a b c nomodel\n.end\n", ("never.raw",))
    with pytest.raises(runner.SimulationError, match="1 of 1 ngspice jobs failed"):
        runner.run([job], tmp_path)
