import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from fcoc import sizing, spec
from fcoc.devices import table
from fcoc.sizing import block_sizing, ladder, loops, rules
from fcoc.sizing.loop import FollowerLoop

ROOT = Path(__file__).parent.parent


def product(**changes):
    data = tomllib.loads((ROOT / "specs" / "fcoc3.toml").read_text())
    for path, value in changes.items():
        table_name, key = path.split(".")
        data[table_name][key] = value
    return spec.parse(data, "test")


def test_rule_cgd_just_past():
    rules.cgd(0.3e-12, 0.2e6, 180e-9, 1 / 3)
    with pytest.raises(block_sizing.SizingError, match="^cgd:"):
        rules.cgd(0.3e-12, 0.2e6, 179e-9, 1 / 3)


def test_rule_headroom_just_past():
    rules.headroom(0.081, 0.080, "pair")
    with pytest.raises(block_sizing.SizingError, match="^headroom:"):
        rules.headroom(0.079, 0.080, "pair")


def test_rule_budget_just_past():
    rules.budget(3.99e-6, 4e-6, "hot")
    with pytest.raises(block_sizing.SizingError, match="^budget:"):
        rules.budget(4.01e-6, 4e-6, "hot")


def test_rule_startup_running_just_past():
    rules.startup_running(49.9e-9, 50e-9, "hot")
    with pytest.raises(block_sizing.SizingError, match="^start-up:"):
        rules.startup_running(50.1e-9, 50e-9, "hot")


def test_budget_that_cannot_be_met_writes_nothing(tmp_path, swept_tables):
    out = tmp_path / "design.json"
    with pytest.raises(block_sizing.SizingError, match="^budget:"):
        sizing.run(product(**{"budget.quiescent_max": 3.0e-6, "budget.quiescent_target": 2.5e-6}), swept_tables, out)
    assert not out.exists()
    assert not sizing.report_path(out).exists()


def test_design_rules_hold(report):
    assert report["generated"] == "fcoc size specs/fcoc3.toml"
    block = report["blocks"]["a"]
    assert block["cgd_current_na"] <= block["charge_tail_na_least"] / 3
    for stage in block["headroom"].values():
        assert stage["vds"] >= stage["needed"]
    assert report["quiescent"]["highest"]["iq_ua"] <= 4.0
    assert report["startup"]["least_pull_ratio"] >= report["startup"]["pull_ratio_min"]


def test_worst_corner_comes_from_the_scan(report):
    assert report["blocks"]["a"]["pass_n"]["worst"].endswith("fs, -40 C")
    assert report["blocks"]["a"]["pass_p"]["worst"].endswith("sf, -40 C")


def test_mn_a_carries_the_load_at_the_worst_corner(report):
    mn = report["blocks"]["a"]["pass_n"]
    assert mn["width"] * mn["density"] >= 20e-6 * block_sizing.MN_MARGIN * 0.999


def test_quarter_width_hands_the_load_to_block_b(report, record_data):
    quarter = report["quarter_width"]
    assert quarter["vout"] < record_data["block"]["b"]["vlow"]
    assert quarter["blocks_joining"] == ["b"]


def test_predicted_thresholds_near_taps(report, record_data):
    for row in report["thresholds"]:
        block = record_data["block"][row["block"]]
        assert abs(row["vlow"] - block["vlow"]) < 0.01
        assert abs(row["vhigh"] - block["vhigh"]) < 0.01
        assert row["vlow"] < row["vhigh"]


def scaled(made, corner, factor):
    data = {q: made.data[q] * (factor if q == "id_w" else 1.0) for q in table.QUANTITIES}
    return table.Table(dict(made.meta, corner=corner), dict(made.axes), data)


@pytest.mark.parametrize("order", [0, 1])
def test_headroom_picks_the_tighter_corner_in_both_orders(order, swept_tables):
    nfet = table.load(swept_tables / "nfet_w2_tt_27.npz")
    pfet = table.load(swept_tables / "pfet_w2_tt_27.npz")

    # a weaker pfet needs more Vsg and leaves less room for the pair
    nfets = [scaled(nfet, "one", 1.0), scaled(nfet, "two", 1.0)]
    pfets = [scaled(pfet, "one", 1.0), scaled(pfet, "two", 0.2)]
    if order:
        nfets, pfets = nfets[::-1], pfets[::-1]
    sized_ladder = ladder.size({"low_a": 0.98, "high_a": 1.02}, 1.0, 0.5e-6)
    pair, _ = block_sizing.charge_headroom(nfets, pfets, sized_ladder, 1.6, 0.98, 30e-9, 2, 10)
    assert pair[2][0] == "two"


def test_missing_tables_fail(tmp_path):
    with pytest.raises(table.TableError, match="no nfet tables"):
        sizing.run(product(), tmp_path, tmp_path / "design.json")


def test_rule_gm_over_gate_just_past():
    rules.gm_over_gate(3.701e6, 3.7e6, "block a")
    with pytest.raises(block_sizing.SizingError, match="^gm/C_gate: block a gives 3.699e"):
        rules.gm_over_gate(3.699e6, 3.7e6, "block a")


def test_rule_phase_margin_just_past():
    rules.phase_margin(45.1, 45.0, "block a charge loop")
    with pytest.raises(block_sizing.SizingError, match="^phase margin: block a charge loop keeps 44.9 degrees"):
        rules.phase_margin(44.9, 45.0, "block a charge loop")


@pytest.mark.parametrize("value, passes", [(0.981, True), (1.229, True), (0.979, False), (1.231, False)])
def test_rule_rest_level_just_past_either_end(value, passes):
    if passes:
        rules.rest_level(value, 0.98, 1.23, "gate_p")
    else:
        with pytest.raises(block_sizing.SizingError, match="^rest level: gate_p rests at"):
            rules.rest_level(value, 0.98, 1.23, "gate_p")


def test_rule_leakage_just_past():
    rules.leakage(6.24e-9, 6.25e-9, "Mp")
    with pytest.raises(block_sizing.SizingError, match="^leakage: Mp passes 6.26 nA"):
        rules.leakage(6.26e-9, 6.25e-9, "Mp")


def test_sizing_holds_its_new_rules(report, record_data):
    block = report["blocks"]["a"]
    charge = block["charge_loop"]
    assert charge["gm_over_gate"] >= charge["gm_over_gate_min"] == block_sizing.GM_OVER_GATE
    assert charge["least_margin_deg"] >= block_sizing.PHASE_MARGIN
    assert charge["i_nl_found_ua"] <= charge["i_nl_ua"]
    rest = block["rest"]
    vout = record_data["block"]["a"]["vlow"]
    assert vout <= rest["gate_p_lowest_v"] <= rest["gate_p_highest_v"] <= vout + block_sizing.REST_ABOVE
    assert block["discharge_loop"]["capacitor_fingers"] == block_sizing.DISCHARGE_CAP_FINGERS
    assert record_data["block"]["a"]["devices"]["pass_n"]["w"] == block_sizing.PASS_N_FINGER


class Stub:
    """A loop whose margin is given, for the least-margin scan."""

    def __init__(self, crossing, margin):
        self.figures = (crossing, margin)

    def margin(self):
        return self.figures


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_picks_the_lower_in_both_orders(order):
    points = [("wide", Stub(1e6, 61.0)), ("narrow", Stub(2e6, 44.0))][::order]
    assert loops.least_margin(points) == (2e6, 44.0, "narrow")


def test_unreadable_loop_fails_the_scan():
    class Broken:
        def margin(self):
            raise ValueError("loop gain never falls below one")

    with pytest.raises(block_sizing.SizingError, match="^phase margin: cold: loop gain never falls below one"):
        loops.least_margin([("warm", Stub(1e6, 50.0)), ("cold", Broken())])
    with pytest.raises(block_sizing.SizingError, match="no corner to check"):
        loops.least_margin([])


@pytest.fixture(scope="module")
def corner_set(swept_tables):
    nfet = table.load(swept_tables / "nfet_w2_tt_27.npz")
    pfet = table.load(swept_tables / "pfet_w2_tt_27.npz")
    wide = table.load(swept_tables / "nfet_w7_tt_27.npz")
    return nfet, pfet, wide


def scaled_quantity(made, corner, quantity, factor):
    data = {q: made.data[q] * (factor if q == quantity else 1.0) for q in table.QUANTITIES}
    return table.Table(dict(made.meta, corner=corner), dict(made.axes), data)


SIZES = {"finger": 2.0, "pass_finger": 7.0, "input_nf": 2, "input_l": 2.0, "load_nf": 7, "load_l": 0.5,
         "pass_nf": 118, "pass_l": 0.15, "cap_nf": 9, "cap_l": 4.0}


@pytest.mark.parametrize("order", [1, -1])
def test_gate_capacitance_picks_the_larger_in_both_orders(corner_set, order):
    nfet, pfet, wide = corner_set
    tables = [(scaled_quantity(nfet, "one", "cgg_w", 1.0), pfet, wide),
              (scaled_quantity(nfet, "two", "cgg_w", 1.5), pfet, wide)][::order]
    assert block_sizing.gate_capacitance(tables, SIZES, 1.6, 0.97)[1] == "two"


@pytest.mark.parametrize("order", [1, -1])
def test_least_gm_picks_the_weaker_in_both_orders(corner_set, order):
    nfet, pfet, wide = corner_set
    tables = [(scaled_quantity(nfet, "one", "gm_w", 1.0), pfet, wide),
              (scaled_quantity(nfet, "two", "gm_w", 0.5), pfet, wide)][::order]
    assert block_sizing.least_gm(tables, SIZES, 0.97, 250e-9)[1] == "two"


@pytest.mark.parametrize("order", [1, -1])
def test_rest_share_picks_the_larger_in_both_orders(order, swept_tables):
    # the pair's slope differs with temperature, so the two corners give unequal shares
    warm = table.load(swept_tables / "nfet_w2_tt_27.npz")
    cold = table.load(swept_tables / "nfet_w2_fs_-40.npz")
    alone = {made.meta["temperature"]: block_sizing.rest_share([made], 0.98, 1.02, 125e-9, 4.0)[0] for made in (warm, cold)}
    assert alone[27] != alone[-40]
    picked = block_sizing.rest_share([warm, cold][::order], 0.98, 1.02, 125e-9, 4.0)
    assert picked[0] == max(alone.values())
    assert picked[2] == max(alone, key=alone.get)
    assert 0 < picked[0] < 0.5


def test_sizing_refuses_an_undrawn_finger_width(monkeypatch, swept_tables):
    monkeypatch.setattr(block_sizing, "PASS_N_FINGER", 5.0)
    with pytest.raises(table.TableError, match="no table is swept at w = 5 um for nfet; the generators draw 2, 7"):
        block_sizing.size(product(), swept_tables)


def test_block_units_by_hand():
    from fcoc.sizing import predict

    report = {"units": {"reference": 1, "charge_tail": 14, "discharge_tail": 2, "discharge_outputs": 2,
                        "clamp_bias": 1.0}, "adapt_gain": 1.3}

    # 1 + 14 + 4 / (1 - 1.3 x 0.3) + 1
    assert predict.block_units(report, 0.3) == pytest.approx(22.5574, abs=1e-4)
    assert predict.block_units(report, 0.0) == pytest.approx(20.0)


def batch(**figures):
    base = {"gm": 4e-6, "output_conductance": 2e-9, "mirror_gm": 3e-6, "mirror_capacitance": 60e-15,
            "gate_ground": 1.0e-12, "gate_source": 0.4e-12, "follower_gm": 400e-6, "follower_gds": 1e-6,
            "load_capacitance": 30e-12}
    base.update(figures)
    return FollowerLoop(**{name: np.asarray(value, dtype=float) for name, value in base.items()})


@pytest.mark.parametrize("order", [1, -1])
def test_batched_margins_equal_single_margins_in_both_orders(order):
    # the gate capacitance spread gives unequal margins, and the weak gm one loop with no crossing
    gate = np.array([0.2e-12, 1.0e-12, 5.0e-12, 1.0e-12])[::order]
    gm = np.array([4e-6, 4e-6, 4e-6, 1e-12])[::order]
    found = batch(gate_ground=gate, gm=gm).margins()
    assert len(found) == 4
    for made, result in zip((batch(gate_ground=g, gm=m) for g, m in zip(gate, gm)), found):
        try:
            expected = FollowerLoop(**{name: float(getattr(made, name)) for name in vars(made)}).margin()
        except ValueError as error:
            assert "below one at the lowest frequency" in str(error)
            with pytest.raises(ValueError, match=str(error)):
                result.margin()
        else:
            assert result.margin() == expected
    margins = [result.margin()[1] for result, m in zip(found, gm) if m > 1e-9]
    assert len(set(margins)) == 3


@pytest.mark.parametrize("value", [0.12345, 0.00005, 1.00015, 0.98765, -0.00015, 0.3, 1.8, 2.675])
def test_rounded_matches_round(value):
    assert loops.rounded([value, value])[0] == round(value, 4)
    assert loops.clip(value) == loops.clip(np.array([value]))[0]
