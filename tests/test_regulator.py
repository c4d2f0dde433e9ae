import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import fcoc.netlist
from fcoc import kit
from fcoc.sizing import ladder as ladder_sizing
from fcoc.sim.figures import NUMBER, parse as parse_printed

from decks import run, finish, replace_once

ROOT = Path(__file__).resolve().parent.parent
DC_BENCH = ROOT / "benches" / "dc.sp"
TRI_BENCH = ROOT / "benches" / "tri.sp"
CONFIG = ROOT / "signoff" / "fcoc3.toml"
LIMITS = ROOT / "signoff" / "fcoc3.limits.toml"
NO_STARTUP = ROOT / "tests" / "faults" / "no_startup.patch"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

CORNER = "tt"
TEMP = 27
VDD = 1.6
CELL = "fcoc3"

NOLOAD = ("vout_0ua_v", "iq_ua")
FULLLOAD = ("vout_20ua_v",)
DC = NOLOAD + FULLLOAD
TRI = ("ripple_mv",)

# the triangle's period in the tri bench, in s
PERIOD = (300e-6, 1300e-6)

# the bench prints five digits and wrdata nine; a span or unit gone wrong lies far outside 0.5 %
RIPPLE_TOLERANCE = 0.005

# the op and the settled no-load flat agree within 0.01 %; a figure off by a factor of 2 is not
# within 2 %
QUIESCENT_TOLERANCE = 0.02

# the deliberate bugs below move each check of the benches just past the value it judges
JUST = 0.01


def parse_figures(text, names):
    return parse_printed(text, names)


def printed(text, name):
    return len(re.findall(rf"(?m)^{name} = ", text))


def csparam(bench_text, name):
    """One .csparam of a bench as a number; a missing, doubled or garbled one fails."""
    lines = re.findall(rf"(?m)^\.csparam {name} = (.*)$", bench_text)
    if len(lines) != 1 or not re.fullmatch(NUMBER, lines[0].strip()):
        raise ValueError(f"{name}: {lines} is not one number")
    return float(lines[0])


def waveform(path, start, stop):
    """Time, v(vout) and the points within [start, stop] of a wrdata file; a short or garbled one fails."""
    if not path.read_text().strip():
        raise ValueError(f"{path}: empty")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise ValueError(f"{path}: {data.shape} is not two columns")
    time, vout = data[:, 0], data[:, 1]
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or inside.sum() < 100:
        raise ValueError(f"{path}: {inside.sum()} points from {time[0]} s to {time[-1]} s")
    return time, vout, inside


def peak_to_peak_mv(path, start, stop):
    """VOUT's max - min over [start, stop] from a wrdata file of time and v(vout)."""
    _, vout, inside = waveform(path, start, stop)
    return (vout[inside].max() - vout[inside].min()) * 1e3


def agrees(figure, reference, tolerance):
    return abs(figure / reference - 1) <= tolerance


def value_at(path, moment):
    data = np.loadtxt(path)
    return float(np.interp(moment, data[:, 0], data[:, 1]))


def ladder_top(record):
    """The ladder top with the servo tap at VSET, at nominal resistance."""
    ladder = ladder_sizing.from_json(record.ladder, record.vset)
    return max(ladder.tap_voltages("nom", TEMP).values())


def netlist_text(record):
    """Every cell of the regulator from the record, as fcoc netlist writes them."""
    ladder = ladder_sizing.from_json(record.ladder, record.vset)
    texts = [fcoc.netlist.block_netlist(record, block) for block in record.blocks.values()]
    texts += [fcoc.netlist.cell_netlist(record, part) for part in record.cells.values()]
    texts.append(fcoc.netlist.ladder_netlist(record.name, ladder, Path(record.source).name))
    texts.append(fcoc.netlist.core_netlist(record, list(ladder.taps)))
    texts.append(fcoc.netlist.top_netlist(record))
    return "\n".join(texts)


def planted_copy(folder, design_path):
    """The package copied into folder, the start-up patch applied, and its netlists written by the copy.

    Returns the joined netlist, its core cell's text and the folder the copy imported fcoc from.
    """
    shutil.copytree(ROOT / "fcoc", folder / "fcoc", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "-d", str(folder), "-i", str(NO_STARTUP)], check=True,
                   capture_output=True, text=True)
    out = folder / "netlists"
    script = ("import sys, fcoc, fcoc.cli; print(fcoc.__file__); "
              f"sys.exit(fcoc.cli.main(['netlist', {str(design_path)!r}, '--out', {str(out)!r}]))")
    environment = dict(os.environ, PYTHONPATH=str(folder))
    done = subprocess.run([sys.executable, "-c", script], cwd=folder, env=environment, check=True,
                          capture_output=True, text=True)
    imported = Path(done.stdout.splitlines()[0]).parent
    written = [Path(line) for line in done.stdout.splitlines()[1:] if line.endswith(".spice")]
    texts = {path.name: path.read_text() for path in written}
    path = folder / "cells.spice"
    path.write_text("\n".join(texts.values()))
    return path, texts.get("fcoc3_core.spice", ""), imported


def deck(bench_text, netlist_path, corner=CORNER, temp=TEMP, vdd=VDD):
    title, body = bench_text.split("\n", 1)
    lines = [title]
    lines += kit.model_lines(corner)
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}", f".include {netlist_path}", body]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


def op_deck(record, report, netlist_path):
    """fcoc3 with no load at its operating point from the sizing's guesses; iq_ua is the VDD source's current."""
    ladder = ladder_sizing.from_json(record.ladder, record.vset)
    taps = ladder.tap_voltages("nom", TEMP)
    guesses = {"xdut.xcore.servo": record.vset, "xdut.xcore.high_c": round(taps["high_c"], 4),
               "xdut.xcore.drv": report["bias"]["nominal"]["drv_v"], "vout": round(taps["low_a"], 4)}
    nodeset = " ".join(f"v({net})={value}" for net, value in guesses.items())
    text = "\n".join([
        "fcoc3 regulator, operating point with no load",
        "vdd vdd 0 {vdd}",
        f"vset vset 0 {record.vset}",
        "xdut vdd 0 vset vout fcoc3",
        f".nodeset {nodeset}",
        ".option method=gear reltol=1e-4",
        ".control",
        "op",
        "let iq_ua = -i(vdd) * 1e6",
        "let tap_v = v(xdut.xcore.servo)",
        'echo "iq_ua = $&iq_ua"',
        'echo "tap_v = $&tap_v"',
        ".endc",
        ".end",
        "",
    ])
    return deck(text, netlist_path)


def moved_csparam(bench_text, name, value):
    """Deliberate test bug: one of the bench's limits is moved to value."""
    moved, count = re.subn(rf"(?m)^\.csparam {name} = .*$", f".csparam {name} = {value:.9g}", bench_text)
    assert count == 1
    return moved


def offset_measure(bench_text, line, offset):
    """Deliberate test bug: a value that a check judges is read offset by offset."""
    return replace_once(bench_text, f"{line}\n", f"{line} + {offset:.9g}\n")


DC_TAP_ERROR = "    let tap_error = tap_end - vset_end"
DC_VOUT_SWING = "    let vout_swing = vout_top - vout_bottom"
DC_SUPPLY_SWING = "          let supply_swing = (supply_top - supply_bottom) / abs(supply_end)"
TRI_TAP_ERROR = "let tap_error = tap_start - vset_start"
TRI_SETTLE_SWING = "let settle_swing = settle_top - settle_bottom"


def with_waveform(bench_text, path):
    """The tri bench with VOUT written to path after its run; its figure is untouched."""
    return replace_once(bench_text, "tran 0.2u 1300u uic\n", f"tran 0.2u 1300u uic\nwrdata {path} v(vout)\n")


def early_noload_flat(bench_text):
    """Deliberate test bug: the no-load flat is read from 100 us to 150 us, while VOUT still settles."""
    text = replace_once(bench_text, '    set hold = "200u"\n', '    set hold = "100u"\n')
    return replace_once(text, '    set stop = "250u"\n', '    set stop = "150u"\n')


def late_fullload_flat(bench_text):
    """Deliberate test bug: the full-load flat's end is looked up past the run, so its meas fails."""
    return replace_once(bench_text, '    set stop = "350u"\n', '    set stop = "360u"\n')


def late_period_end(bench_text):
    """Deliberate test bug: the period's end is looked up past the run, so its meas fails."""
    return replace_once(bench_text, "meas tran finish find v(vout) at=1300u", "meas tran finish find v(vout) at=1310u")


def dc_bugs(text, top):
    tap_far = csparam(text, "tap_far")
    vout_moving = csparam(text, "vout_moving")
    supply_moving = csparam(text, "supply_moving")
    live = moved_csparam(text, "top_dead", top * (1 - JUST))
    live = offset_measure(live, DC_TAP_ERROR, tap_far * (1 - JUST))
    live = offset_measure(live, DC_VOUT_SWING, vout_moving * (1 - JUST))
    live = offset_measure(live, DC_SUPPLY_SWING, supply_moving * (1 - JUST))
    return {
        "dc_inside": live,
        "dc_dead": moved_csparam(text, "top_dead", top * (1 + JUST)),
        "dc_tap": offset_measure(text, DC_TAP_ERROR, tap_far * (1 + JUST)),
        "dc_vout": offset_measure(text, DC_VOUT_SWING, vout_moving * (1 + JUST)),
        "dc_supply": offset_measure(text, DC_SUPPLY_SWING, supply_moving * (1 + JUST)),
        "dc_unsettled": early_noload_flat(text),
        "dc_unmeasured": late_fullload_flat(text),
    }


def tri_bugs(text):
    return {
        "tri_tap": offset_measure(text, TRI_TAP_ERROR, csparam(text, "tap_far") * (1 + JUST)),
        "tri_moving": offset_measure(text, TRI_SETTLE_SWING, csparam(text, "vout_moving") * (1 + JUST)),
        "tri_unmeasured": late_period_end(text),
    }


def tri_window_bugs(text, vout):
    """The window's edges just past VOUT at the start of the period, and the other checks just inside."""
    live = moved_csparam(text, "window_low", vout * (1 - JUST))
    live = moved_csparam(live, "window_high", vout * (1 + JUST))
    live = offset_measure(live, TRI_TAP_ERROR, csparam(text, "tap_far") * (1 - JUST))
    live = offset_measure(live, TRI_SETTLE_SWING, csparam(text, "vout_moving") * (1 - JUST))
    return {
        "tri_inside": live,
        "tri_low": moved_csparam(text, "window_low", vout * (1 + JUST)),
        "tri_high": moved_csparam(text, "window_high", vout * (1 - JUST)),
    }


@pytest.fixture(scope="module")
def runs(tmp_path_factory, record, report, sized):
    folder = tmp_path_factory.mktemp("regulator")
    (folder / ".spiceinit").write_text(SPICEINIT)
    cells = folder / "cells.spice"
    cells.write_text(netlist_text(record))
    dc_text = DC_BENCH.read_text()
    tri_text = TRI_BENCH.read_text()
    waveform = folder / "vout.dat"

    # the start-up patch, planted in a copy of the package that writes its own netlists
    copy = tmp_path_factory.mktemp("no_startup")
    (copy / ".spiceinit").write_text(SPICEINIT)
    done = {}
    started = {}
    try:
        copy_cells, copy_core, imported = planted_copy(copy, sized)
        done["planted"] = (copy_core, imported, copy)
        started["no_startup"] = run(copy, "no_startup", deck(dc_text, copy_cells, "ss", -40, 1.6))
    except subprocess.CalledProcessError as error:
        done["planted"] = error

    started.update({
        "dc": run(folder, "dc", deck(dc_text, cells)),
        "tri": run(folder, "tri", deck(with_waveform(tri_text, waveform), cells)),
        "op": run(folder, "op", op_deck(record, report, cells)),
    })
    bugs = dc_bugs(dc_text, ladder_top(record)) | tri_bugs(tri_text)
    started.update({name: run(folder, name, deck(bug, cells)) for name, bug in bugs.items()})
    done.update(finish(started))
    done["waveform"] = waveform

    # the window's edges move to just past VOUT as the period starts, from the tri run's own waveform
    if done["tri"][0] == 0 and waveform.is_file():
        vout = value_at(waveform, PERIOD[0])
        window = tri_window_bugs(tri_text, vout)
        done.update(finish({name: run(folder, name, deck(bug, cells)) for name, bug in window.items()}))
    return done


def judged_rows(limits, bench):
    """The locked rows that gate a figure of the bench."""
    return [row for row in limits["spec"] if row["figure"].startswith(f"{bench}.") and not row.get("stretch")]


def outside_rows(figures, rows):
    outside = []
    for row in rows:
        value = figures[row["figure"].split(".", 1)[1]]
        if value < row.get("min", -math.inf) or value > row.get("max", math.inf):
            outside.append(f"{row['name']}: {value}")
    return outside


@pytest.fixture(scope="module")
def limits():
    return tomllib.loads(LIMITS.read_text())


@pytest.mark.parametrize("bench, names", [("dc", DC), ("tri", TRI)])
def test_bench_prints_each_figure_once_within_its_rows(runs, limits, bench, names):
    returncode, stdout, stderr = runs[bench]
    assert returncode == 0, stderr
    figures = parse_figures(stdout, names)
    rows = judged_rows(limits, bench)
    assert rows
    assert not outside_rows(figures, rows), outside_rows(figures, rows)
    assert f"{bench}:" not in stdout


def test_ripple_is_the_waveforms_peak_to_peak(runs):
    returncode, stdout, stderr = runs["tri"]
    assert returncode == 0, stderr
    figure = parse_figures(stdout, TRI)["ripple_mv"]
    by_hand = peak_to_peak_mv(runs["waveform"], *PERIOD)
    print(f"\nripple, tt 27 C 1.6 V: bench {figure:.4f} mV, waveform {by_hand:.4f} mV")
    assert agrees(figure, by_hand, RIPPLE_TOLERANCE)


def test_quiescent_is_the_supply_current_of_the_operating_point(runs, record):
    returncode, stdout, stderr = runs["op"]
    assert returncode == 0, stderr
    op = parse_figures(stdout, ("iq_ua", "tap_v"))
    assert abs(op["tap_v"] - record.vset) < 1e-3, f"the op settled with the servo tap at {op['tap_v']} V"
    returncode, stdout, stderr = runs["dc"]
    assert returncode == 0, stderr
    bench = parse_figures(stdout, ("iq_ua",))["iq_ua"]
    print(f"\nquiescent, tt 27 C 1.6 V: bench {bench:.4f} uA, op {op['iq_ua']:.4f} uA")
    assert agrees(bench, op["iq_ua"], QUIESCENT_TOLERANCE)


@pytest.mark.parametrize("figure, reference", [(2.5, 2.549), (2.5, 2.451), (2.549, 2.5), (2.451, 2.5)])
def test_figures_just_inside_agree(figure, reference):
    assert agrees(figure, reference, QUIESCENT_TOLERANCE)


@pytest.mark.parametrize("figure, reference", [(2.5, 2.553), (2.5, 2.448), (2.552, 2.5), (2.449, 2.5), (2.5, 5.0), (5.0, 2.5)])
def test_figures_just_outside_or_doubled_disagree(figure, reference):
    assert not agrees(figure, reference, QUIESCENT_TOLERANCE)


def test_copy_without_startup_is_planted(runs):
    planted = runs["planted"]
    assert not isinstance(planted, Exception), f"{planted}: {getattr(planted, 'stderr', '')}"
    core, imported, copy = planted
    assert imported == copy / "fcoc"
    assert core.startswith("* fcoc3_core:")
    assert not re.search(r"(?m)^xstartup ", core)
    assert re.search(r"(?m)^xservo ", core) and re.search(r"(?m)^xbias ", core)
    assert re.search(r"(?m)^xstartup ", (ROOT / "fcoc" / "netlist" / "templates" / "core.spice.j2").read_text())


def test_regulator_without_startup_prints_no_figure(runs):
    assert "no_startup" in runs, "the start-up patch could not be planted"
    returncode, stdout, stderr = runs["no_startup"]
    assert returncode == 0, stderr
    for name in DC:
        assert printed(stdout, name) == 0, name
    assert "dc: the bias is dead, no figure" in stdout


def test_dc_checks_just_inside_print_everything(runs):
    returncode, stdout, stderr = runs["dc_inside"]
    assert returncode == 0, stderr
    parse_figures(stdout, DC)
    assert "dc:" not in stdout


@pytest.mark.parametrize("bug, says", [
    ("dc_dead", "ends with the bias dead, ladder top at"),
    ("dc_tap", "ends with the servo tap"),
])
def test_dc_bias_just_past_its_limit_prints_nothing(runs, bug, says):
    returncode, stdout, stderr = runs[bug]
    assert returncode == 0, stderr
    for name in DC:
        assert printed(stdout, name) == 0, name
    for what in ("the no-load flat", "the full-load flat"):
        assert f"dc: {what} {says}" in stdout
    assert "dc: the bias is dead, no figure" in stdout


@pytest.mark.parametrize("bug, says", [
    ("dc_vout", r"dc: VOUT moves \S+ V over the last 50 us of {what}, no figure of that flat"),
    ("dc_supply", r"dc: the VDD current moves by a share of \S+ over the last 50 us of {what}, no figure"),
])
def test_dc_flat_moving_just_past_its_limit_prints_nothing(runs, bug, says):
    returncode, stdout, stderr = runs[bug]
    assert returncode == 0, stderr
    for name in DC:
        assert printed(stdout, name) == 0, name
    for what in ("the no-load flat", "the full-load flat"):
        assert re.search(says.format(what=what), stdout)
    assert "the bias is dead" not in stdout


def test_dc_unsettled_flat_prints_none_of_its_figures(runs):
    returncode, stdout, stderr = runs["dc_unsettled"]
    assert returncode == 0, stderr
    for name in NOLOAD:
        assert printed(stdout, name) == 0, name
    assert re.search(r"(?m)^dc: VOUT moves \S+ V over the last 50 us of the no-load flat", stdout)
    parse_figures(stdout, FULLLOAD)


def test_dc_failed_measure_prints_none_of_its_figures(runs):
    returncode, stdout, stderr = runs["dc_unmeasured"]
    assert returncode == 0, stderr
    assert printed(stdout, "vout_20ua_v") == 0
    assert "dc: a measure of the full-load flat failed" in stdout
    parse_figures(stdout, NOLOAD)


def test_tri_checks_just_inside_print_the_ripple(runs):
    assert "tri_inside" in runs, "the tri run gave no waveform to place the window by"
    returncode, stdout, stderr = runs["tri_inside"]
    assert returncode == 0, stderr
    parse_figures(stdout, TRI)


@pytest.mark.parametrize("bug, says", [
    ("tri_tap", r"tri: the operating point has the servo tap \S+ V from VSET, no ripple_mv"),
    ("tri_low", r"tri: the operating point has VOUT at \S+ V, outside the window, no ripple_mv"),
    ("tri_high", r"tri: the operating point has VOUT at \S+ V, outside the window, no ripple_mv"),
    ("tri_moving", r"tri: VOUT moves \S+ V over the 50 us before the period, no ripple_mv"),
    ("tri_unmeasured", r"tri: a measure failed, no ripple_mv"),
])
def test_tri_check_just_past_its_limit_prints_no_ripple(runs, bug, says):
    assert bug in runs, "the tri run gave no waveform to place the window by"
    returncode, stdout, stderr = runs[bug]
    assert returncode != 0
    assert printed(stdout, "ripple_mv") == 0
    assert re.search(says, stdout)


def test_dead_threshold_is_a_tenth_of_the_ladder_top(record):
    assert csparam(DC_BENCH.read_text(), "top_dead") == pytest.approx(ladder_top(record) / 10, rel=1e-3)


def test_tri_window_is_the_output_rows(limits):
    text = TRI_BENCH.read_text()
    rows = {row["name"]: row for row in limits["spec"]}
    for name in ("vout_noload", "vout_fullload"):
        assert (csparam(text, "window_low"), csparam(text, "window_high")) == (rows[name]["min"], rows[name]["max"])


@pytest.mark.parametrize("text", ["", ".csparam tap_far = 0.05m\n", ".csparam tap_far = 0.05\n" * 2,
                                  ".csparam tap_far = \n"])
def test_garbled_limit_fails(text):
    with pytest.raises(ValueError):
        csparam(text, "tap_far")


def test_benches_are_written_for_the_regulator(limits):
    config = tomllib.loads(CONFIG.read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    for name, path in (("dc", DC_BENCH), ("tri", TRI_BENCH)):
        assert benches[name]["deck"] == str(path.relative_to(ROOT))
        assert benches[name]["cell"] == CELL
    figures = {row["figure"] for row in limits["spec"] if row["figure"].split(".")[0] in ("dc", "tri")}
    assert figures == {f"dc.{name}" for name in DC} | {f"tri.{name}" for name in TRI}
    for row in limits["spec"]:
        if row["figure"].split(".")[0] in ("dc", "tri"):
            assert row["cell"] == CELL, row["name"]


def test_peak_to_peak_of_a_written_waveform(tmp_path):
    time = np.linspace(0, 1.4e-3, 1401)
    vout = 1.0 + 0.004 * np.sin(2 * np.pi * time / 1e-3) + np.where(time < 0.2e-3, -0.5, 0)
    path = tmp_path / "vout.dat"
    np.savetxt(path, np.column_stack([time, vout]))
    assert peak_to_peak_mv(path, *PERIOD) == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("rows", [
    "",
    "0 1.0\n1e-4 1.0\n",
    "0 1.0 2.0\n1e-3 1.0 2.0\n",
    "0 1.0\n2e-4 nope\n",
])
def test_short_or_garbled_waveform_fails(tmp_path, rows):
    path = tmp_path / "vout.dat"
    path.write_text(rows)
    with pytest.raises(ValueError):
        peak_to_peak_mv(path, *PERIOD)


GOOD = "\n".join(f"{name} = 1.5" for name in DC + TRI)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("iq_ua = 1.5\n", ""),
    lambda text: text + "\nvout_20ua_v = 1.5",
    lambda text: text + "\nripple_mv = 2.5",
    lambda text: text.replace("vout_0ua_v = 1.5", "vout_0ua_v = "),
    lambda text: text.replace("iq_ua = 1.5", "iq_ua = nan"),
    lambda text: text.replace("ripple_mv = 1.5", "ripple_mv = 1.5 mV"),
    lambda text: text.replace("vout_20ua_v = 1.5", "vout_20ua_v = 1.5e"),
    lambda text: text.replace("ripple_mv = 1.5", "ripple_mv = 1e999"),
    lambda text: text.replace("vout_0ua_v = 1.5", "vout_0ua_v = 0.97x"),
])
def test_missing_doubled_or_garbled_figure_fails(damage):
    assert parse_figures(GOOD, DC + TRI)["ripple_mv"] == 1.5
    with pytest.raises(ValueError):
        parse_figures(damage(GOOD), DC + TRI)
