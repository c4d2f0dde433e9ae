from pathlib import Path

import pytest

from fcoc import design, netlist
from fcoc.layout import primitives

RECORD = Path(__file__).parent / "cases" / "design_record.toml"


@pytest.fixture
def text():
    record = design.load(RECORD)
    return netlist.block_netlist(record, record.blocks["a"])


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1].upper() == "X"]


def test_ports(text):
    assert ".subckt fcoc3_block_a VDD VSS VOUT VLOW VHIGH IBN" in text
    assert text.rstrip().endswith(".ends fcoc3_block_a")


def test_multiplier_only_on_kit_devices(text):
    for words in instances(text):
        model = [word for word in words if "=" not in word][-1]
        has_m = any(word.startswith("m=") for word in words)
        if has_m:
            assert model.startswith("sky130_fd_pr__"), words


def test_own_subcircuit_refuses_multiplier():
    device = design.Device("pass_n", "nfet", 2.0, 0.15, 4)
    own = type("Own", (), {"model": "fcoc3_block_a", "w": 2.0, "l": 0.15, "nf": 4})()
    assert "m=4" in netlist.instance("XN", "a b c d", device)
    with pytest.raises(ValueError, match="only kit devices"):
        netlist.instance("XA", "a b c d", own)


def test_total_widths(text):
    widths = {}
    for words in instances(text):
        params = dict(word.split("=") for word in words if "=" in word)
        widths[words[0]] = float(params["w"]) * int(params.get("m", 1))
    assert widths["XN"] == pytest.approx(1400)
    assert widths["XP"] == pytest.approx(12)
    assert widths["XC1"] == widths["XC2"]


def test_no_ideal_elements(text):
    for line in filter(None, text.splitlines()):
        first = line[:1].upper()
        assert first not in "VIRCLEGBFH" or line.startswith("*") or line.startswith("."), line


def test_every_transistor_carries_its_drawn_junctions(text):
    for words in instances(text):
        params = dict(word.split("=") for word in words if "=" in word)
        drawn = primitives.junctions(float(params["w"]), float(params["l"]), int(params.get("mult", 1)))
        found = tuple(float(params[key]) for key in ("ad", "as", "pd", "ps"))
        # areas are written to 0.1 nm2 and perimeters to 1 nm
        assert found == pytest.approx((drawn.ad, drawn.as_, drawn.pd, drawn.ps), abs=5.01e-4), words[0]


def test_junctions_of_a_two_finger_device_in_its_line():
    device = design.Device("input", "nfet", 2.0, 4.0, 2)
    line = netlist.instance("XS1", "x1 TAP tail VSS", device)
    assert line.endswith("mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57")
