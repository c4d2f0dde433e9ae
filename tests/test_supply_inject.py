import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from decks import run, finish, replace_once
from test_regulator import SPICEINIT, deck, netlist_text, parse_figures, printed, waveform

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = ROOT / "benches" / "supply.sp"
INJECT = ROOT / "benches" / "inject.sp"
CONFIG = ROOT / "signoff" / "fcoc3.toml"
LIMITS = ROOT / "signoff" / "fcoc3.limits.toml"
LOAD = 20e-6

# the benches print five digits and wrdata nine; a window or sense gone wrong lies far outside 0.5 %
TOLERANCE = 0.005


def with_load(bench_text, load):
    """The supply bench with its {iload} set, as the sign-off sets it."""
    return replace_once(bench_text, "vset vset 0 1.0\n", f"vset vset 0 1.0\n.param iload={load:.9g}\n")


def with_waveform(bench_text, path, after):
    """The bench with VOUT written to path after the line `after`; its figure is untouched."""
    return replace_once(bench_text, f"{after}\n", f"{after}\nwrdata {path} v(vout)\n")


def step_never_comes(bench_text):
    """Deliberate test bug: VDD stays at {vdd}, so there is no step."""
    return replace_once(bench_text, "vdd vdd 0 pwl(0 0 100u {vdd} 250u {vdd} 251u 1.8)\n",
                        "vdd vdd 0 pwl(0 0 100u {vdd})\n")


def late_supply_window(bench_text):
    """Deliberate test bug: the window opens 20 us after the step, when VOUT has moved."""
    return replace_once(bench_text, ".csparam step_at = 250u\n", ".csparam step_at = 270u\n")


def vset_off(bench_text):
    """Deliberate test bug: VSET at zero, so the servo cannot hold its tap and every threshold falls."""
    return replace_once(bench_text, "vset vset 0 1.0\n", "vset vset 0 0\n")


def dead_bias(bench_text):
    """Deliberate test bug: the ladder top counts as dead up to 1.2 V, above where the live servo holds it."""
    moved, count = re.subn(r"(?m)^\.csparam top_dead = .*$", ".csparam top_dead = 1.2", bench_text)
    assert count == 1
    return moved


def load_left_off(bench_text):
    """Deliberate test bug: the load source is left out of the supply bench."""
    return replace_once(bench_text, "iload load 0 pwl(0 0 150u 0 170u {iload})\n", "")


def push_never_comes(bench_text):
    """Deliberate test bug: the injected current stays at zero."""
    return replace_once(bench_text, "iinject 0 push pwl(0 0 250u 0 250.1u 10u)\n", "iinject 0 push 0\n")


def late_inject_window(bench_text):
    """Deliberate test bug: the window opens 20 us after the push, past the first peak."""
    return replace_once(bench_text, ".csparam push_at = 250u\n", ".csparam push_at = 270u\n")


def largest_move_mv(path, start, stop):
    """The largest change of VOUT over [start, stop] from its value at start, from a wrdata file."""
    time, vout, inside = waveform(path, start, stop)
    base = float(np.interp(start, time, vout))
    return float(np.max(np.abs(vout[inside] - base))) * 1e3


def highest(path, start, stop):
    _, vout, inside = waveform(path, start, stop)
    return float(vout[inside].max())


@pytest.fixture(scope="module")
def runs(tmp_path_factory, record):
    folder = tmp_path_factory.mktemp("supply_inject")
    (folder / ".spiceinit").write_text(SPICEINIT)
    cells = folder / "cells.spice"
    cells.write_text(netlist_text(record))
    supply, inject = SUPPLY.read_text(), INJECT.read_text()
    loaded = with_load(supply, LOAD)
    decks = {
        "supply": with_waveform(loaded, folder / "supply.txt", "tran 0.1u $&window_end uic"),
        "supply_no_load": with_load(supply, 0.0),
        "inject": with_waveform(inject, folder / "inject.txt", "tran 0.02u $&window_end 0 0.1u uic"),
        "no_step": step_never_comes(loaded),
        "late_supply": late_supply_window(loaded),
        "dead_supply": dead_bias(loaded),
        "vset_supply": vset_off(loaded),
        "load_off": load_left_off(loaded),
        "no_push": push_never_comes(inject),
        "late_inject": late_inject_window(inject),
        "dead_inject": dead_bias(inject),
        "vset_inject": vset_off(inject),
    }
    done = finish({name: run(folder, name, deck(text, cells)) for name, text in decks.items()})
    return folder, done


def test_supply_prints_a_line_figure_within_its_row(runs):
    _, done = runs
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    for name in ("supply", "supply_no_load"):
        returncode, stdout, stderr = done[name]
        assert returncode == 0, stderr
        assert 0 < parse_figures(stdout, ("line_dv_mv",))["line_dv_mv"] <= limits["line"]["max"]


def test_line_figure_is_the_waveforms_largest_move(runs):
    folder, done = runs
    returncode, stdout, stderr = done["supply"]
    assert returncode == 0, stderr
    figure = parse_figures(stdout, ("line_dv_mv",))["line_dv_mv"]
    assert figure == pytest.approx(largest_move_mv(folder / "supply.txt", 250e-6, 330e-6), rel=TOLERANCE)


def test_inject_peak_is_the_waveforms_highest_vout(runs):
    folder, done = runs
    returncode, stdout, stderr = done["inject"]
    assert returncode == 0, stderr
    figure = parse_figures(stdout, ("vout_sink_v",))["vout_sink_v"]
    assert figure == pytest.approx(highest(folder / "inject.txt", 250e-6, 400e-6), rel=TOLERANCE)
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    assert figure <= limits["sink"]["max"]


@pytest.mark.parametrize("name, figure, message", [
    ("no_step", "line_dv_mv", "supply: VDD rises by"),
    ("late_supply", "line_dv_mv", "supply: VOUT moves"),
    ("dead_supply", "line_dv_mv", "supply: the bias is dead before the step"),
    ("vset_supply", "line_dv_mv", "supply: the servo tap lies"),
    ("load_off", "line_dv_mv", "supply: the load carries"),
    ("no_push", "vout_sink_v", "is pushed at the window's end, not"),
    ("late_inject", "vout_sink_v", "is pushed before the push"),
    ("dead_inject", "vout_sink_v", "inject: the bias is dead before the push"),
    ("vset_inject", "vout_sink_v", "inject: the servo tap lies"),
])
def test_planted_bug_prints_no_figure(runs, name, figure, message):
    _, done = runs
    returncode, stdout, stderr = done[name]
    assert printed(stdout, figure) == 0
    assert message in stdout, stdout[-2000:]
    assert returncode != 0


def test_benches_are_written_for_the_rows():
    config = tomllib.loads(CONFIG.read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["supply"] == {"name": "supply", "deck": "benches/supply.sp", "cell": "fcoc3"}
    assert benches["inject"] == {"name": "inject", "deck": "benches/inject.sp", "cell": "fcoc3"}
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    assert limits["line"]["figure"] == limits["line_stretch"]["figure"] == "supply.line_dv_mv"
    assert limits["sink"]["figure"] == "inject.vout_sink_v"


@pytest.mark.parametrize("text", ["", ".csparam step_at = 250\n.csparam step_at = 250u\n"])
def test_garbled_window_fails(text):
    with pytest.raises(ValueError):
        window(text)


def window(bench_text):
    """The step's time and the window's end of a bench, in s; a missing or doubled one fails."""
    found = {}
    for name in ("step_at", "window_end"):
        lines = re.findall(rf"(?m)^\.csparam {name} = (\d+(?:\.\d+)?)u$", bench_text)
        if len(lines) != 1:
            raise ValueError(f"{name}: {lines} is not one value in us")
        found[name] = float(lines[0]) * 1e-6
    return found["step_at"], found["window_end"]


def test_supply_window_covers_the_step():
    step_at, window_end = window(SUPPLY.read_text())
    assert step_at == 250e-6 and window_end - step_at >= 50e-6
    assert "250u {vdd} 251u 1.8" in SUPPLY.read_text()
