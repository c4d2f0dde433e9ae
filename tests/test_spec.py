import tomllib
from pathlib import Path

import pytest

from fcoc import spec

PRODUCT = Path(__file__).parent.parent / "specs" / "fcoc3.toml"


@pytest.fixture
def data():
    return tomllib.loads(PRODUCT.read_text())


def test_product_loads():
    loaded = spec.load(PRODUCT)
    assert loaded.block_names == "abc"
    assert loaded.low[0] * loaded.vset == pytest.approx(0.98)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("name = \"fcoc3\"\n[supply\nmin = 1.6\n")
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(path)


@pytest.mark.parametrize("table, key", [("supply", "min"), ("output", "vset"), ("budget", "quiescent_max"),
                                        ("thresholds", "low")])
def test_missing_key_is_named(data, table, key):
    del data[table][key]
    with pytest.raises(spec.SpecError, match=f"missing key '{key}'"):
        spec.parse(data)


def test_unknown_key_is_named(data):
    data["output"]["ripple"] = 0.02
    with pytest.raises(spec.SpecError, match="unknown key 'ripple'"):
        spec.parse(data)


@pytest.mark.parametrize("value", ["1.6", True, float("nan")])
def test_garbled_value_is_named(data, value):
    data["supply"]["min"] = value
    with pytest.raises(spec.SpecError, match="'min' must be a finite number"):
        spec.parse(data)


def test_unknown_kit(data):
    data["kit"] = "nokit"
    with pytest.raises(spec.SpecError, match="kit 'nokit'"):
        spec.parse(data)


@pytest.mark.parametrize("low, high", [
    ([0.98, 0.99, 0.92], [1.02, 1.05, 1.08]),
    ([0.98, 0.95, 0.92], [1.02, 1.01, 1.08]),
    ([1.02, 0.95, 0.92], [0.98, 1.05, 1.08]),
])
def test_thresholds_out_of_order(data, low, high):
    data["thresholds"]["low"], data["thresholds"]["high"] = low, high
    with pytest.raises(spec.SpecError, match="out of order"):
        spec.parse(data)


def test_threshold_count_follows_blocks(data):
    data["blocks"] = 2
    with pytest.raises(spec.SpecError, match="needs 2 ratios"):
        spec.parse(data)


@pytest.mark.parametrize("key, value, accepted", [("low", 0.901, True), ("low", 0.90, False),
                                                  ("high", 1.099, True), ("high", 1.10, False)])
def test_block_a_inside_window(data, key, value, accepted):
    data["thresholds"][key][0] = value
    if key == "low":
        data["thresholds"]["low"] = [value, 0.89, 0.88]
    else:
        data["thresholds"]["high"] = [value, 1.11, 1.12]
    if accepted:
        spec.parse(data)
    else:
        with pytest.raises(spec.SpecError, match=f"thresholds.{key}"):
            spec.parse(data)


def test_target_above_budget(data):
    data["budget"]["quiescent_target"] = 4.1e-6
    with pytest.raises(spec.SpecError, match="quiescent_target"):
        spec.parse(data)
