from pathlib import Path

import pytest

from fcoc import design, netlist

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
