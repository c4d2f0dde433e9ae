import shutil
from pathlib import Path

import numpy as np
import pytest

from fcoc import kit
from fcoc.devices import sweep, table, worst
from fcoc.sim import raw, runner

CASES = Path(__file__).parent / "cases" / "tables"


@pytest.fixture(scope="module")
def nfet():
    return table.load(CASES / "nfet_w2_tt_27.npz")


@pytest.fixture(scope="module")
def wide_nfet():
    return table.load(CASES / "nfet_w7_tt_27.npz")


@pytest.fixture(scope="module")
def pfet():
    return table.load(CASES / "pfet_w2_tt_27.npz")


def relabelled(made, **meta):
    return table.Table(dict(made.meta, **meta), dict(made.axes), dict(made.data))


@pytest.fixture(scope="module")
def full_set(tmp_path_factory):
    """Every drawn width, corner and temperature, each the committed tt, 27 C slice under a new label."""
    folder = tmp_path_factory.mktemp("full_set")
    for device, widths in sweep.DRAWN.items():
        for width in widths:
            made = table.load(CASES / sweep.file_name(device, width, "tt", 27))
            for corner in sweep.CORNERS:
                for temperature in sweep.TEMPERATURES:
                    copy = relabelled(made, corner=corner, temperature=temperature)
                    table.save(copy, folder / sweep.file_name(device, width, corner, temperature))
    return folder


@pytest.fixture
def tables_dir(full_set, tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(full_set, folder)
    return folder


def operating_point(device, width, vgs, vds, vsb, length, folder):
    sign = 1 if device == "nfet" else -1
    model = kit.MODELS[device]
    deck = "\n".join([
        f"* {device} operating point",
        *kit.model_lines("tt"),
        ".option temp=27",
        f"vg g 0 {sign * vgs}",
        f"vd d 0 {sign * vds}",
        f"vb b 0 {-sign * vsb}",
        f"xq d g 0 b {model} w={width} l={length}",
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
    kit.check_deck(deck)
    result = runner.run([runner.Job(f"op_{device}", deck)], folder)[0]
    values = {}
    for line in result.log.splitlines():
        name, _, number = line.partition(" = ")
        if name in ("drain", "transconductance"):
            values[name] = float(number)
    assert set(values) == {"drain", "transconductance"}, result.log
    return values


@pytest.mark.parametrize("device, width, vgs, vds, vsb, length", [
    ("nfet", 2.0, 0.45, 0.8, 0.2, 1.0),
    ("nfet", 7.0, 0.45, 0.8, 0.2, 1.0),
    ("nfet", 7.0, 0.55, 0.6, 0.0, 0.15),
    ("pfet", 2.0, 0.80, 0.7, 0.4, 0.15),
])
def test_table_point_matches_direct_operating_point(device, width, vgs, vds, vsb, length, tmp_path):
    made = table.load(CASES / sweep.file_name(device, width, "tt", 27))
    assert made.meta["width"] == width
    direct = operating_point(device, width, vgs, vds, vsb, length, tmp_path)
    assert made.density(length, vgs, vds, vsb) == pytest.approx(direct["drain"] / width, rel=0.01)
    assert made.at("gm_w", length, vgs, vds, vsb) == pytest.approx(direct["transconductance"] / width, rel=0.01)


def test_wide_finger_is_denser_when_cold():
    # the kit bins nfet_01v8 by width, so the 7 um tables are not a scaled copy of the 2 um ones
    narrow = table.load(CASES / "nfet_w2_fs_-40.npz")
    wide = table.load(CASES / "nfet_w7_fs_-40.npz")
    assert wide.density(0.15, 0.55, 0.6) > 2 * narrow.density(0.15, 0.55, 0.6)


def test_interpolation_between_points(nfet):
    low = nfet.density(1.0, 0.45, 0.8)
    high = nfet.density(1.0, 0.475, 0.8)
    middle = nfet.density(1.0, 0.4625, 0.8)
    assert low < middle < high
    assert middle == pytest.approx(np.sqrt(low * high), rel=1e-6)


def test_vgs_for_inverts_density(nfet, wide_nfet, pfet):
    for made in (nfet, wide_nfet, pfet):
        vgs = made.vgs_for(10e-9, 1.0, 0.8)
        assert made.density(1.0, vgs, 0.8) == pytest.approx(10e-9, rel=1e-3)


def test_weak_inversion_reached(nfet, wide_nfet, pfet):
    for made in (nfet, wide_nfet, pfet):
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


@pytest.fixture(scope="module")
def nfet_stack():
    return table.Stack([table.load(CASES / "nfet_w2_tt_27.npz"), table.load(CASES / "nfet_w2_fs_-40.npz")])


# table, l, vgs, vds, vsb: grid points, points between them and each edge of the slices
STACK_POINTS = [
    (0, 1.0, 0.45, 0.8, 0.0), (1, 1.0, 0.45, 0.8, 0.0), (0, 0.15, 0.0, 0.6, 0.4), (1, 1.0, 1.8, 0.9, 0.0),
    (0, 0.4, 0.4625, 0.75, 0.13), (1, 0.62, 0.7311, 0.6123, 0.3999), (0, 0.2, 1.79, 0.89, 0.05),
]


def test_stack_matches_each_table(nfet_stack):
    which, l, vgs, vds, vsb = (np.array(column) for column in zip(*STACK_POINTS))
    points = nfet_stack.select(which)
    for quantity in table.QUANTITIES:
        batch = points.at(quantity, l, vgs, vds, vsb)
        for n, (index, *point) in enumerate(STACK_POINTS):
            assert batch[n] == nfet_stack.tables[index].at(quantity, *point), (quantity, n)

    density = points.density(l, np.clip(vgs, 0.3, 1.7), vds, vsb) * 1.01
    batch = points.vgs_for(density, l, vds, vsb)
    for n, (index, length, _, drain, body) in enumerate(STACK_POINTS):
        assert batch[n] == nfet_stack.tables[index].vgs_for(float(density[n]), length, drain, body), n


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_stack_reads_each_point_from_its_own_table(nfet_stack, order):
    # the fs corner at -40 C carries a different current than tt at 27 C at the same bias
    found = nfet_stack.select(order).density(1.0, 0.45, 0.8)
    expected = [nfet_stack.tables[index].density(1.0, 0.45, 0.8) for index in order]
    assert found[0] != found[1]
    assert list(found) == expected
    assert list(nfet_stack.density(1.0, 0.45, 0.8)) == [made.density(1.0, 0.45, 0.8) for made in nfet_stack.tables]


@pytest.mark.parametrize("axis, inside, outside", [
    ("l", 0.15, 0.149), ("l", 1.0, 1.001),
    ("vgs", 0.0, -0.001), ("vgs", 1.8, 1.801),
    ("vds", 0.6, 0.599), ("vds", 0.9, 0.901),
    ("vsb", 0.0, -0.001), ("vsb", 0.4, 0.401),
])
def test_stack_point_past_each_edge_fails(nfet_stack, axis, inside, outside):
    point = {"l": 1.0, "vgs": 0.5, "vds": 0.8, "vsb": 0.2}
    values = {name: np.array([value, value, value]) for name, value in point.items()}
    points = nfet_stack.select([0, 1, 0])
    values[axis][1] = inside
    points.density(**values)
    values[axis][1] = outside
    with pytest.raises(table.OutOfGrid, match=f"fs -40 C: {axis} = {outside}"):
        points.density(**values)
    if axis != "vgs":
        arguments = {name: column for name, column in values.items() if name != "vgs"}
        with pytest.raises(table.OutOfGrid, match=f"fs -40 C: {axis} = {outside}"):
            points.vgs_for(np.full(3, 10e-9), **arguments)


def test_stack_density_outside_swept_range_fails(nfet_stack):
    points = nfet_stack.select([0, 0, 0])
    top = nfet_stack.tables[0].density(1.0, 1.8, 0.8)
    points.vgs_for([10e-9, top * 0.999, 10e-9], 1.0, 0.8)
    for density in (top * 1.01, 1e-16):
        with pytest.raises(table.OutOfGrid, match="A/um lies outside"):
            points.vgs_for([10e-9, density, 10e-9], 1.0, 0.8)
    for density in (-1e-9, np.nan):
        with pytest.raises(table.TableError, match="must be positive"):
            points.vgs_for([10e-9, density, 10e-9], 1.0, 0.8)


def test_stack_of_tables_on_other_grids_fails(nfet):
    axes = dict(nfet.axes, vds=nfet.axes["vds"] + 0.05)
    shifted = table.Table(dict(nfet.meta, corner="ss"), axes, dict(nfet.data))
    with pytest.raises(table.TableError, match="another grid"):
        table.Stack([nfet, shifted])
    with pytest.raises(table.TableError, match="no tables"):
        table.Stack([])


def test_benchmark_prints_both_times_and_their_ratio(capsys, swept_tables):
    from fcoc.sizing import benchmark

    root = Path(__file__).parent.parent
    assert benchmark.main([str(swept_tables), str(root / "specs" / "fcoc3.toml")]) == 0
    lines = dict(line.split(None, 1) for line in capsys.readouterr().out.splitlines())
    loading = float(lines["loading"].split()[1])
    sizing = float(lines["sizing"].split()[0])
    assert loading > 0 and sizing > 0
    assert float(lines["sizing/loading"]) == pytest.approx(sizing / loading, abs=0.01 + 0.01 * sizing / loading)


def test_benchmark_refuses_missing_tables_and_a_garbled_spec(tmp_path, capsys):
    from fcoc.sizing import benchmark

    spec_path = Path(__file__).parent.parent / "specs" / "fcoc3.toml"
    assert benchmark.main([str(tmp_path), str(spec_path)]) == 1
    assert "no nfet tables" in capsys.readouterr().err
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('name = "fcoc3"\nblocks = [\n')
    assert benchmark.main([str(tmp_path), str(garbled)]) == 1
    assert "not valid TOML" in capsys.readouterr().err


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


@pytest.mark.parametrize("width", [2.0, 7.0])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_over_committed_slices(width, order):
    tables = [table.load(path) for path in sorted(CASES.glob(f"nfet_w{width:g}_*.npz"))][::order]
    assert len(tables) == 2
    pick = worst.least_density(tables, 0.15, 0.55, 0.6)
    assert (pick.corner, pick.temperature) == ("fs", -40)
    pick = worst.greatest(tables, lambda made: made.density(0.15, 0.55, 0.6))
    assert (pick.corner, pick.temperature) == ("tt", 27)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_across_widths_fails(nfet, wide_nfet, pfet, order):
    with pytest.raises(table.TableError, match="mixed tables"):
        worst.least_density([nfet, wide_nfet][::order], 1.0, 0.5, 0.8)
    with pytest.raises(table.TableError, match="mixed tables"):
        worst.greatest([nfet, pfet][::order], lambda made: made.at("vth", 1.0, 0.5, 0.8))


@pytest.mark.parametrize("device, width", [("nfet", 2.0), ("nfet", 7.0), ("pfet", 2.0)])
def test_load_all_returns_only_its_own_width(tables_dir, device, width):
    loaded = table.load_all(tables_dir, device, width)
    assert len(loaded) == len(sweep.CORNERS) * len(sweep.TEMPERATURES)
    assert {made.meta["width"] for made in loaded} == {width}
    assert {made.meta["device"] for made in loaded} == {device}
    assert {(made.meta["corner"], made.meta["temperature"]) for made in loaded} == {
        (corner, temperature) for corner in sweep.CORNERS for temperature in sweep.TEMPERATURES}
    source = table.load(CASES / sweep.file_name(device, width, "tt", 27))
    expected = source.density(1.0, 0.5, 0.8)
    assert all(made.density(1.0, 0.5, 0.8) == expected for made in loaded)


def test_widths_hold_different_tables(tables_dir):
    narrow = table.load_all(tables_dir, "nfet", 2.0)[0]
    wide = table.load_all(tables_dir, "nfet", 7.0)[0]
    assert narrow.density(0.15, 0.55, 0.6) != wide.density(0.15, 0.55, 0.6)


@pytest.mark.parametrize("device, width, drawn", [
    ("nfet", 5.0, "2, 7"), ("nfet", 2.5, "2, 7"), ("pfet", 7.0, "2"), ("nfet", 0.0, "2, 7"),
])
def test_undrawn_width_fails(tables_dir, device, width, drawn):
    message = f"no table is swept at w = {width:g} um for {device}; the generators draw {drawn}"
    with pytest.raises(table.TableError, match=message):
        table.check_width(device, width)
    with pytest.raises(table.TableError, match=message):
        table.load_all(tables_dir, device, width)


def test_width_within_rounding_is_drawn():
    assert table.check_width("nfet", 7) == 7.0
    assert table.check_width("nfet", 7.0000005) == 7.0
    assert table.check_width("pfet", "2") == 2.0
    with pytest.raises(table.TableError, match="w = 7 um for nfet"):
        table.check_width("nfet", 7.000002)
    with pytest.raises(table.TableError, match="w = 2 um for nfet"):
        table.check_width("nfet", 1.999998)


@pytest.mark.parametrize("device, width, message", [
    ("nfet", "seven", "'seven' is not a number"),
    ("nfet", None, "'None' is not a number"),
    ("diode", 2.0, "no tables are swept for diode"),
])
def test_garbled_width_fails(device, width, message):
    with pytest.raises(table.TableError, match=message):
        table.check_width(device, width)


def test_table_at_undrawn_width_fails(tables_dir):
    made = table.load(tables_dir / "nfet_w2_tt_27.npz")
    table.save(relabelled(made, width=5.0), tables_dir / "nfet_w5_tt_27.npz")
    for width in (2.0, 7.0):
        with pytest.raises(table.TableError, match="nfet_w5_tt_27.npz: no table is swept at w = 5 um for nfet"):
            table.load_all(tables_dir, "nfet", width)
    assert len(table.load_all(tables_dir, "pfet", 2.0)) == 15


def test_missing_width_fails(tables_dir):
    for path in tables_dir.glob("nfet_w7_*.npz"):
        path.unlink()
    assert len(table.load_all(tables_dir, "nfet", 2.0)) == 15
    with pytest.raises(table.TableError, match="no nfet tables at w = 7 um"):
        table.load_all(tables_dir, "nfet", 7.0)


def test_one_missing_table_at_a_width_fails(tables_dir):
    (tables_dir / "nfet_w7_ss_85.npz").unlink()
    assert len(table.load_all(tables_dir, "nfet", 2.0)) == 15
    with pytest.raises(table.TableError, match="no nfet table at w = 7 um, ss 85 C"):
        table.load_all(tables_dir, "nfet", 7.0)


@pytest.mark.parametrize("named, stored", [(2.0, 7.0), (7.0, 2.0)])
def test_meta_width_differs_from_name_fails(tables_dir, named, stored):
    target = tables_dir / sweep.file_name("nfet", named, "fs", -40)
    target.write_bytes((tables_dir / sweep.file_name("nfet", stored, "fs", -40)).read_bytes())
    with pytest.raises(table.TableError, match=f"swept at w = {stored:g} um, the name says {named:g} um"):
        table.load_all(tables_dir, "nfet", named)


def test_meta_corner_differs_from_name_fails(tables_dir):
    (tables_dir / "nfet_w2_ss_27.npz").write_bytes((tables_dir / "nfet_w2_tt_27.npz").read_bytes())
    with pytest.raises(table.TableError, match="holds tt, 27 C, the name says ss, 27 C"):
        table.load_all(tables_dir, "nfet", 2.0)


def test_meta_device_differs_from_name_fails(tables_dir):
    (tables_dir / "nfet_w2_tt_27.npz").write_bytes((tables_dir / "pfet_w2_tt_27.npz").read_bytes())
    with pytest.raises(table.TableError, match="holds pfet, not nfet"):
        table.load_all(tables_dir, "nfet", 2.0)


def test_duplicate_table_fails(tables_dir):
    (tables_dir / "nfet_w7.0_tt_27.npz").write_bytes((tables_dir / "nfet_w7_tt_27.npz").read_bytes())
    with pytest.raises(table.TableError, match="7 um, tt, 27 C also in"):
        table.load_all(tables_dir, "nfet", 7.0)


@pytest.mark.parametrize("name", ["nfet_tt_27.npz", "nfet_w2_tt_27.part.npz", "nfet_wide_tt_27.npz"])
def test_unexpected_table_name_fails(tables_dir, name):
    (tables_dir / name).write_bytes((tables_dir / "nfet_w2_tt_27.npz").read_bytes())
    with pytest.raises(table.TableError, match=r"not named nfet_w\{width\}_\{corner\}_\{temperature\}\.npz"):
        table.load_all(tables_dir, "nfet", 2.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(table.TableError, match="no such table"):
        table.load(tmp_path / "nfet_w2_tt_27.npz")
    with pytest.raises(table.TableError, match="no nfet tables"):
        table.load_all(tmp_path, "nfet", 2.0)


def test_incomplete_set_of_tables_fails(tmp_path):
    # the committed slices hold nfet at fs, -40 C and at tt, 27 C, so tt at -40 C and fs at 27 C are missing
    for path in CASES.glob("nfet_*.npz"):
        (tmp_path / path.name).write_bytes(path.read_bytes())
    for width in (2.0, 7.0):
        with pytest.raises(table.TableError, match=f"no nfet table at w = {width:g} um, fs 27 C, tt -40 C"):
            table.load_all(tmp_path, "nfet", width, corners=("tt", "fs"), temperatures=(-40, 27))
        with pytest.raises(table.TableError, match="is not in the sweep"):
            table.load_all(tmp_path, "nfet", width, corners=("fs",), temperatures=(-40,))


def test_complete_set_of_tables_loads(tmp_path):
    for width in (2.0, 7.0):
        path = CASES / sweep.file_name("nfet", width, "fs", -40)
        (tmp_path / path.name).write_bytes(path.read_bytes())
    for width in (2.0, 7.0):
        loaded = table.load_all(tmp_path, "nfet", width, corners=("fs",), temperatures=(-40,))
        assert [(made.meta["corner"], made.meta["temperature"], made.meta["width"]) for made in loaded] == [
            ("fs", -40, width)]


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "nfet_w2_tt_27.npz"
    data = (CASES / "nfet_w2_tt_27.npz").read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(table.TableError, match="not a readable table"):
        table.load(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nfet_w2_tt_27.npz"
    path.write_bytes(b"this is not a table\n" * 20)
    with pytest.raises(table.TableError, match="not a readable table"):
        table.load(path)


@pytest.mark.parametrize("damage, message", [
    (lambda made: made.data.pop("gm_w"), "'gm_w' missing"),
    (lambda made: made.data.__setitem__("id_w", made.data["id_w"][:, :, :, :-1]), "shape"),
    (lambda made: made.data["vth"].__setitem__((0, 0, 0, 0), np.nan), "not finite"),
    (lambda made: made.meta.pop("corner"), "metadata lacks 'corner'"),
    (lambda made: made.meta.pop("width"), "metadata lacks 'width'"),
    (lambda made: made.meta.__setitem__("width", "7"), "width '7' is not a positive number"),
    (lambda made: made.meta.__setitem__("width", 0.0), "width 0.0 is not a positive number"),
    (lambda made: made.meta.__setitem__("width", True), "width True is not a positive number"),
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


@pytest.mark.parametrize("width", [2.0, 7.0])
def test_one_model_load_per_table(width):
    deck = sweep.deck("nfet", "ss", -40, width)
    assert kit.check_deck(deck) == ("ss", "nom")
    assert deck.count(".include ") == len(kit.model_files("ss"))
    instances = [line for line in deck.splitlines() if line.startswith("xm")]
    assert len(instances) == len(sweep.GRID["l"]) * len(sweep.GRID["vsb"])
    assert all(f"w={width}" in line for line in instances)


def test_table_names():
    assert sweep.file_name("nfet", 7.0, "fs", -40) == "nfet_w7_fs_-40.npz"
    assert sweep.file_name("pfet", 2.0, "tt", 27) == "pfet_w2_tt_27.npz"
    assert table.parse_name(Path("nfet_w7_fs_-40.npz"), "nfet") == (7.0, "fs", -40)


class Stop(Exception):
    pass


def test_build_sweeps_every_drawn_width(monkeypatch, tmp_path):
    seen = []

    def record(jobs, root, workers=None):
        seen.extend(jobs)
        raise Stop

    monkeypatch.setattr(sweep.runner, "run", record)
    with pytest.raises(Stop):
        sweep.build(tmp_path, workers=3)
    expected = {sweep.job_name(device, width, corner, temperature)
                for device, widths in sweep.DRAWN.items() for width in widths
                for corner in sweep.CORNERS for temperature in sweep.TEMPERATURES}
    assert len(seen) == len(expected) == 45
    assert {job.name for job in seen} == expected
    for job in seen:
        width = float(job.name.split("_")[1][1:])
        instances = [line for line in job.deck.splitlines() if line.startswith("xm")]
        assert instances and all(f" w={width} " in line for line in instances)


def test_build_refuses_an_undrawn_width(monkeypatch, tmp_path):
    def refuse(*args, **kwargs):
        pytest.fail("ngspice was started for a width that is not drawn")

    monkeypatch.setattr(sweep.runner, "run", refuse)
    with pytest.raises(table.TableError, match="w = 5 um for nfet"):
        sweep.build(tmp_path, drawn={"nfet": (5.0,)})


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
    deck = "\n".join(["* broken deck", *kit.model_lines("tt"), "xq a b c nomodel", ".end", ""])
    kit.check_deck(deck)
    job = runner.Job("broken", deck, ("never.raw",))
    with pytest.raises(runner.SimulationError, match="1 of 1 ngspice jobs failed"):
        runner.run([job], tmp_path)
