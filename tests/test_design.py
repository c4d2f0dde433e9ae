import copy
import tomllib
from pathlib import Path

import pytest

from fcoc import design

RECORD = Path(__file__).parent / "cases" / "design_record.toml"


@pytest.fixture
def data():
    return tomllib.loads(RECORD.read_text())


def test_record_loads():
    record = design.load(RECORD)
    block = record.blocks["a"]
    assert block.devices["pass_n"].nf == 700
    assert block.devices["pass_n"].total_width == pytest.approx(1400)
    assert block.vlow < block.vhigh


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("name = \"fcoc3\"\nfinger_width = [2.0\n")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(path)


def test_missing_size_fails(data):
    del data["block"]["a"]["devices"]["charge_load"]["l"]
    with pytest.raises(design.DesignError, match="charge_load: missing key 'l'"):
        design.parse(data)


def test_garbled_size_fails(data):
    data["block"]["a"]["devices"]["charge_load"]["l"] = "half"
    with pytest.raises(design.DesignError, match="'l' must be a number"):
        design.parse(data)


def test_infinite_size_fails(data):
    data["block"]["a"]["devices"]["charge_load"]["l"] = float("inf")
    with pytest.raises(design.DesignError, match="'l' must be finite"):
        design.parse(data)


def test_missing_device_fails(data):
    del data["block"]["a"]["devices"]["pass_p"]
    with pytest.raises(design.DesignError, match="missing key 'pass_p'"):
        design.parse(data)


def test_unknown_key_fails(data):
    data["block"]["a"]["devices"]["pass_p"]["mult"] = 2
    with pytest.raises(design.DesignError, match="unknown key 'mult'"):
        design.parse(data)


def test_wrong_kind_fails(data):
    data["block"]["a"]["devices"]["pass_p"]["kind"] = "nfet"
    with pytest.raises(design.DesignError, match="'kind' must be 'pfet'"):
        design.parse(data)


@pytest.mark.parametrize("l, accepted", [(0.15, True), (0.145, False), (0.152, False), (0.155, True)])
def test_length_limits(data, l, accepted):
    data["block"]["a"]["devices"]["pass_n"]["l"] = l
    if accepted:
        assert design.parse(data).blocks["a"].devices["pass_n"].l == l
    else:
        with pytest.raises(design.DesignError, match="pass_n: l"):
            design.parse(data)


@pytest.mark.parametrize("w, message", [(0.415, "below the nfet minimum"), (2.002, "off the 0.005 um grid")])
def test_finger_width_limits(data, w, message):
    data["finger_width"] = w
    with pytest.raises(design.DesignError, match=message):
        design.parse(data)


@pytest.mark.parametrize("nf", [0, 2.5, True, "4"])
def test_finger_count_must_be_whole(data, nf):
    data["block"]["a"]["devices"]["charge_tail"]["nf"] = nf
    with pytest.raises(design.DesignError, match="'nf' must be a whole number"):
        design.parse(data)


def test_thresholds_out_of_order(data):
    bad = copy.deepcopy(data)
    bad["block"]["a"]["vlow"], bad["block"]["a"]["vhigh"] = 1.02, 0.98
    with pytest.raises(design.DesignError, match="vlow 1.02 V must lie below vhigh 0.98 V"):
        design.parse(bad)


def test_unknown_kit_fails(data):
    data["kit"] = "nokit"
    with pytest.raises(design.DesignError, match="kit 'nokit' is not supported"):
        design.parse(data)


def test_missing_kit_fails(data):
    del data["kit"]
    with pytest.raises(design.DesignError, match="missing key 'kit'"):
        design.parse(data)


def test_design_json_holds_the_record_with_its_ladder(tmp_path, data):
    import json

    path = tmp_path / "design.json"
    ladder = {"width": 0.35, "current": 2.5e-7, "taps": [], "sections": []}
    path.write_text(json.dumps(dict(data, generated="fcoc size x", vset=1.0, ladder=ladder)))
    record = design.load(path)
    assert record.blocks["a"].devices["pass_n"].nf == data["block"]["a"]["devices"]["pass_n"]["nf"]
    assert (record.vset, record.ladder) == (1.0, ladder)
    assert design.parse(data).ladder is None


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(ladder={}), "'ladder' and 'vset' come together"),
    (lambda data: data.update(vset=1.0), "'ladder' and 'vset' come together"),
    (lambda data: data.update(vset=1.0, ladder=[1, 2]), "'ladder' must be a table"),
    (lambda data: data.update(vset="one", ladder={}), "'vset' must be a number"),
    (lambda data: data.update(margins={}), "unknown key 'margins'"),
])
def test_garbled_record_fails(data, change, message):
    change(data)
    with pytest.raises(design.DesignError, match=message):
        design.parse(data)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text("{\"name\": ")
    with pytest.raises(design.DesignError, match="not valid JSON"):
        design.load(path)
    path.write_text("[1, 2]")
    with pytest.raises(design.DesignError, match="not a table"):
        design.load(path)


def test_device_width_overrides_the_finger(data):
    data["block"]["a"]["devices"]["pass_n"]["w"] = 7.0
    block = design.parse(data).blocks["a"]
    assert block.devices["pass_n"].w == 7.0
    assert block.devices["pass_n"].total_width == pytest.approx(4900)
    assert block.devices["pass_p"].w == data["finger_width"]


@pytest.mark.parametrize("width, message", [("wide", "'w' must be a number"), (float("nan"), "'w' must be finite")])
def test_garbled_device_width_fails(data, width, message):
    data["block"]["a"]["devices"]["pass_n"]["w"] = width
    with pytest.raises(design.DesignError, match=message):
        design.parse(data)
