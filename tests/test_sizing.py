import json
import tomllib
from pathlib import Path

import pytest

from fcoc import sizing, spec
from fcoc.devices import table
from fcoc.sizing import core, ladder, rules

ROOT = Path(__file__).parent.parent
TABLES = ROOT / "build" / "tables"


def product(**changes):
    data = tomllib.loads((ROOT / "specs" / "fcoc3.toml").read_text())
    for path, value in changes.items():
        table_name, key = path.split(".")
        data[table_name][key] = value
    return spec.parse(data, "test")


BUILT = ROOT / "build" / "fcoc3" / "design.json"


@pytest.fixture(scope="module")
def sized():
    # make sizes the product before the tests, so its design.json is read here, not made again
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} missing, run make first")
    stored = json.loads(BUILT.read_text())
    return stored


def test_rule_cgd_just_past():
    rules.cgd(0.3e-12, 0.2e6, 180e-9, 1 / 3)
    with pytest.raises(core.SizingError, match="^cgd:"):
        rules.cgd(0.3e-12, 0.2e6, 179e-9, 1 / 3)


def test_rule_headroom_just_past():
    rules.headroom(0.081, 0.080, "pair")
    with pytest.raises(core.SizingError, match="^headroom:"):
        rules.headroom(0.079, 0.080, "pair")


def test_rule_budget_just_past():
    rules.budget(3.99e-6, 4e-6, "hot")
    with pytest.raises(core.SizingError, match="^budget:"):
        rules.budget(4.01e-6, 4e-6, "hot")


def test_rule_startup_just_past():
    rules.startup(10.1e-9, 10e-9, "cold")
    with pytest.raises(core.SizingError, match="^start-up:"):
        rules.startup(9.9e-9, 10e-9, "cold")


def test_rule_startup_running_just_past():
    rules.startup_running(49.9e-9, 50e-9, "hot")
    with pytest.raises(core.SizingError, match="^start-up:"):
        rules.startup_running(50.1e-9, 50e-9, "hot")


def test_budget_that_cannot_be_met_writes_nothing(tmp_path):
    out = tmp_path / "design.json"
    with pytest.raises(core.SizingError, match="^budget:"):
        sizing.run(product(**{"budget.quiescent_max": 3.0e-6, "budget.quiescent_target": 2.5e-6}), TABLES, out)
    assert not out.exists()


def test_design_rules_hold(sized):
    stored = sized
    assert stored["generated"] == "fcoc size specs/fcoc3.toml"
    block = stored["blocks"]["a"]
    assert block["cgd_current_na"] <= block["charge_tail_na_least"] / 3
    for stage in block["headroom"].values():
        assert stage["vds"] >= stage["needed"]
    assert stored["quiescent"]["highest"]["iq_ua"] <= 4.0
    assert stored["startup"]["dead_current_na"] >= 10


def test_worst_corner_comes_from_the_scan(sized):
    stored = sized
    assert stored["blocks"]["a"]["pass_n"]["worst"].endswith("fs, -40 C")
    assert stored["blocks"]["a"]["pass_p"]["worst"].endswith("sf, -40 C")


def test_mn_a_carries_the_load_at_the_worst_corner(sized):
    stored = sized
    mn = stored["blocks"]["a"]["pass_n"]
    assert mn["width"] * mn["density"] >= 20e-6 * core.MN_MARGIN * 0.999


def test_quarter_width_hands_the_load_to_block_b(sized):
    stored = sized
    quarter = stored["quarter_width"]
    assert quarter["vout"] < stored["design"]["block"]["b"]["vlow"]
    assert quarter["blocks_joining"] == ["b"]


def test_predicted_thresholds_near_taps(sized):
    stored = sized
    for row in stored["thresholds"]:
        block = stored["design"]["block"][row["block"]]
        assert abs(row["vlow"] - block["vlow"]) < 0.01
        assert abs(row["vhigh"] - block["vhigh"]) < 0.01
        assert row["vlow"] < row["vhigh"]


def scaled(made, corner, factor):
    data = {q: made.data[q] * (factor if q == "id_w" else 1.0) for q in table.QUANTITIES}
    return table.Table(dict(made.meta, corner=corner), dict(made.axes), data)


@pytest.mark.parametrize("order", [0, 1])
def test_headroom_picks_the_tighter_corner_in_both_orders(order):
    nfet = table.load(TABLES / "nfet_tt_27.npz")
    pfet = table.load(TABLES / "pfet_tt_27.npz")

    # a weaker pfet needs more Vsg and leaves less room for the pair
    nfets = [scaled(nfet, "one", 1.0), scaled(nfet, "two", 1.0)]
    pfets = [scaled(pfet, "one", 1.0), scaled(pfet, "two", 0.2)]
    if order:
        nfets, pfets = nfets[::-1], pfets[::-1]
    sized_ladder = ladder.size({"low_a": 0.98, "high_a": 1.02}, 1.0, 0.5e-6)
    pair, _ = core.charge_headroom(nfets, pfets, sized_ladder, 1.6, 0.98, 30e-9, 2, 10)
    assert pair[2][0] == "two"


def test_missing_tables_fail(tmp_path):
    with pytest.raises(table.TableError, match="no nfet tables"):
        sizing.run(product(), tmp_path, tmp_path / "design.json")


def test_startup_current_against_ngspice(sized, tmp_path):
    from fcoc.devices import sweep
    from fcoc.sim import runner

    stored = sized
    start = stored["startup"]
    corner, temperature = [part.strip() for part in start["dead_worst"].split(",")]
    temperature = int(temperature.split()[0])
    deck = "\n".join([
        "* start-up pfet with the ladder dead",
        f".lib {sweep.library()} {corner}",
        f".option temp={temperature}",
        "vdd vdd 0 1.6",
        f"xq 0 0 vdd vdd {sweep.MODELS['pfet']} w={start['w']} l={start['l']}",
        ".control",
        "op",
        "let start_na = -i(vdd) * 1e9",
        "echo \"start_na = $&start_na\"",
        ".endc",
        ".end",
        "",
    ])
    result = runner.run([runner.Job("startup", deck)], tmp_path)[0]
    value = next(float(line.split(" = ")[1]) for line in result.log.splitlines() if line.startswith("start_na = "))
    assert value == pytest.approx(start["dead_current_na"], rel=0.02)
