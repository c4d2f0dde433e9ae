import tomllib
from pathlib import Path

import pytest

from fcoc import kit, netlist
from fcoc.sim import runner
from fcoc.sizing import ladder

PAPER = tomllib.loads((Path(__file__).parent / "fixtures" / "fcoc_paper_three_block.toml").read_text())
CURRENT = 0.5e-6


def paper_thresholds():
    named = {f"low_{b}": r for b, r in zip("abc", PAPER["low"])}
    named.update({f"high_{b}": r for b, r in zip("abc", PAPER["high"])})
    return named


def test_paper_table_by_hand():
    sized = ladder.size(paper_thresholds(), PAPER["vset"], CURRENT)

    # 2 Mohm from the ratio-1 tap to VSS at 0.5 uA; each section is its ratio step of that
    hand = {"low_c": 1.12e6, "low_b": 0.38e6, "low_a": 0.30e6, "servo": 0.20e6,
            "high_a": 0.40e6, "high_b": 0.20e6, "high_c": 0.30e6}
    assert [s.top for s in sized.sections] == list(hand)
    for section in sized.sections:
        assert section.target == pytest.approx(hand[section.top], rel=1e-9)
        assert section.resistance() == pytest.approx(hand[section.top], rel=2e-3)
    assert sized.resistance() == pytest.approx(2.9e6, rel=1e-3)
    voltages = sized.tap_voltages()
    for name, ratio in paper_thresholds().items():
        assert voltages[name] == pytest.approx(ratio * PAPER["vset"], abs=1e-3)


def test_order_of_specification_never_reaches_lengths():
    named = paper_thresholds()
    shuffled = dict(reversed(list(named.items())))
    assert ladder.size(named, 1.0, CURRENT) == ladder.size(shuffled, 1.0, CURRENT)


def test_swapped_names_move_the_map_not_the_lengths():
    named = paper_thresholds()
    swapped = dict(named, low_a=named["high_a"], high_a=named["low_a"])
    a, b = ladder.size(named, 1.0, CURRENT), ladder.size(swapped, 1.0, CURRENT)
    assert [s.length for s in a.sections] == [s.length for s in b.sections]
    assert a.tap_voltages()["low_a"] == pytest.approx(b.tap_voltages()["high_a"])


def test_refuses_shared_ratio_and_short_bars():
    with pytest.raises(ladder.LadderError, match="share a ratio"):
        ladder.size({"low_a": 0.98, "low_b": 0.98}, 1.0, CURRENT)
    with pytest.raises(ladder.LadderError, match="below"):
        ladder.size({"low_a": 0.999, "high_a": 1.02}, 1.0, CURRENT)


def test_sized_ladder_in_ngspice(tmp_path):
    sized = ladder.size(paper_thresholds(), PAPER["vset"], CURRENT)
    (tmp_path / "ladder.spice").write_text(netlist.ladder_netlist("paper", sized, "fixture"))
    predicted = sized.tap_voltages("nom", 27)
    taps = " ".join(sized.taps)
    deck = "\n".join([
        "* paper ladder alone",
        *kit.model_lines("tt"),
        ".option temp=27",
        f".include {tmp_path / 'ladder.spice'}",
        "vservo servo 0 1.0",
        f"vtop high_c 0 {predicted['high_c']:.6f}",
        f"x1 {taps} 0 paper_ladder",
        ".control",
        "op",
        *[f"echo \"{tap} = $&v({tap})\"" for tap in sized.taps],
        ".endc",
        ".end",
        "",
    ])
    kit.check_deck(deck)
    result = runner.run([runner.Job("ladder", deck)], tmp_path)[0]
    measured = {}
    for line in result.log.splitlines():
        name, _, value = line.partition(" = ")
        if name in sized.taps:
            measured[name] = float(value)
    assert set(measured) == set(sized.taps)
    for name, ratio in paper_thresholds().items():
        assert measured[name] == pytest.approx(ratio * PAPER["vset"], abs=1e-3), name
        assert measured[name] == pytest.approx(predicted[name], abs=1e-3), name


def test_resistor_corners_move_current_not_ratios():
    sized = ladder.size(paper_thresholds(), 1.0, CURRENT)
    nominal = sized.ladder_current("nom", 27)
    assert sized.ladder_current("low", 85) > 1.3 * nominal
    assert sized.ladder_current("high", -40) < 0.8 * nominal
    for corner in ("low", "high"):
        for name, value in sized.tap_voltages(corner, -40).items():
            assert value == pytest.approx(sized.tap_voltages()[name], abs=1e-3)
