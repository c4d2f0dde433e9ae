import pytest

from fcoc import cli
from fcoc.sim import first_look, runner

BLOCKS = ["a", "b", "c"]
GOOD = {"low_a": 0.98, "high_a": 1.017, "low_b": 0.952, "high_b": 1.047, "low_c": 0.923, "high_c": 1.077,
        "iq_ua": 2.5}


def printed(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def test_parse_reads_every_figure():
    assert first_look.parse(printed(GOOD), BLOCKS) == GOOD


@pytest.mark.parametrize("text, message", [
    (printed({k: v for k, v in GOOD.items() if k != "high_b"}), "high_b: printed 0 times"),
    (printed(GOOD) + "low_a = 0.99\n", "low_a: printed 2 times"),
    (printed(dict(GOOD, iq_ua="nan")), "iq_ua: 'nan' is not a number"),
    (printed(dict(GOOD, low_c="0.92 V")), "low_c: '0.92 V' is not a number"),
])
def test_parse_refuses_missing_doubled_or_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        first_look.parse(text, BLOCKS)


def test_order_holds():
    assert first_look.order_problems(GOOD, BLOCKS) == []


@pytest.mark.parametrize("first, second", [("low_a", "high_a"), ("high_a", "low_a"), ("low_b", "low_a"),
                                           ("high_c", "high_b")])
def test_order_catches_two_sections_swapped_either_way(first, second):
    swapped = dict(GOOD, **{first: GOOD[second], second: GOOD[first]})
    assert first_look.order_problems(swapped, BLOCKS)


def test_missing_point_in_the_report_fails(report):
    with pytest.raises(ValueError, match="no thresholds at tt, 26 C"):
        first_look.predicted(report, "tt", 26, "nom", 1.6)


def test_schematic_against_the_predictions(record, report, sized, tmp_path):
    """A second simulation of the thresholds and the quiescent current at tt, 27 C, 1.6 V.

    The proof's own bounds are 20 mV for a threshold and 25 % for the supply current.
    """
    assert cli.main(["netlist", str(sized), "--out", str(sized.parent)]) == 0
    text = first_look.deck(sized.parent, record.name, list(record.blocks))
    found = first_look.parse(runner.run([runner.Job("first_look", text)], tmp_path)[0].log, list(record.blocks))
    for name, value in first_look.predicted(report, "tt", 27, "nom", 1.6).items():
        assert abs(found[name] - value) <= 0.020, name
    assert found["iq_ua"] == pytest.approx(report["quiescent"]["nominal_ua"], rel=0.25)
    assert first_look.order_problems(found, list(record.blocks)) == []
