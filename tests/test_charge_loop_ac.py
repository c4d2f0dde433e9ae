import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import fcoc.design  # noqa: E402
import fcoc.netlist  # noqa: E402
from fcoc import kit  # noqa: E402
from fcoc.devices import table  # noqa: E402
from fcoc.sizing import block_sizing, loops  # noqa: E402

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

CORNER = "tt"
TEMP = 27
VDD = 1.6
REFERENCE = 62.5e-9
LOAD_CAPACITANCE = 30e-12
LIGHT_LOAD = 5e-6
HEAVY_LOAD = 20e-6

SWEEP = "dec 100 1k 1g"
POINTS = 601

# halving or doubling the input gm or the capacitance from gate_n to ground puts the
# model's crossover between 0.58 and 1.63 MHz at 15 uA, and doubling the load capacitance
# or halving Mn's gm takes 10 to 13 degrees off its margin
CROSSOVER_RATIO = 1.5
MARGIN_DEG = 10.0

# the tt 27 C ac runs gave 634 kHz and 38.2 degrees at 5 uA, 870 kHz and 57.4 at 15 uA
# and 914 kHz and 62.6 at 20 uA, the model 712 kHz and 35.2, 1.02 MHz and 53.6,
# 1.08 MHz and 58.9 at the same loads

# the source drives the gate of XC2 and VOUT is the return, so T = -v(vout) / v(loop_in)
# is positive at dc and the margin is 180 degrees plus its phase where |T| = 1
BREAK_LINES = [
    "Lbreak loop_in VOUT 1e9",
    "Cbreak loop_in loop_drive 1",
    "Vbreak loop_drive VSS dc 0 ac 1",
]
HEADER = ("frequency", "gain_real", "gain_imag")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def break_charge_loop(netlist):
    broken, count = re.subn(r"(?m)^(XC2 \S+ )VOUT( .*)$", r"\1loop_in\2\n" + "\n".join(BREAK_LINES), netlist)
    assert count == 1, "XC2 not found with VOUT on its gate"
    return broken


def loop_gain_lines(data_name):
    """ac sweep of the broken loop with its gain written to data_name."""
    return [
        f"ac {SWEEP}",
        "let loop_gain = -v(vout) / v(xdut.loop_in)",
        "let gain_real = real(loop_gain)",
        "let gain_imag = imag(loop_gain)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_name} gain_real gain_imag",
    ]


def deck(netlist_path, load, data_name):
    lines = [f"* block A charge loop broken at the gate of XC2, {load * 1e6:g} uA load"]
    lines += kit.model_lines(CORNER)
    lines += [
        ".option seed=1",
        f".temp {TEMP}",
        f".include {netlist_path}",
        f"vdd vdd 0 {VDD}",
        "vlow vlow 0 0.98",
        "vhigh vhigh 0 1.02",
        f"ibn vdd ibn {REFERENCE}",
        f"cout vout 0 {LOAD_CAPACITANCE}",
        f"iload vout 0 {load}",
        "xdut vdd 0 vout vlow vhigh ibn fcoc3_block_a",
        ".control",
        "op",
        "let vout_v = v(vout)",
        'echo "vout_v = $&vout_v"',
        *loop_gain_lines(data_name),
        ".endc",
        ".end",
        "",
    ]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


def parse_figure(text, name):
    lines = [line for line in text.splitlines() if re.match(rf"{re.escape(name)}(?!\w)", line)]
    if not lines:
        raise ValueError(f"{name} not printed")
    if len(lines) > 1:
        raise ValueError(f"{name} printed {len(lines)} times")
    match = re.fullmatch(rf"{re.escape(name)} = ({NUMBER})", lines[0])
    if not match or not math.isfinite(float(match[1])):
        raise ValueError(f"not a 'name = number' line: {lines[0]!r}")
    return float(match[1])


def parse_loop_gain(text, points):
    lines = text.splitlines()
    if not lines or tuple(lines[0].split()) != HEADER:
        raise ValueError(f"header is not {' '.join(HEADER)}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise ValueError(f"not three numbers: {line!r}")
        rows.append([float(field) for field in fields])
    if len(rows) != points:
        raise ValueError(f"{len(rows)} rows, the sweep gives {points}")
    data = np.array(rows)
    frequencies = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise ValueError("values that are not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies are not positive and rising")
    return frequencies, data[:, 1] + 1j * data[:, 2]


def read_loop_gain(path, points):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} was not written")
    return parse_loop_gain(path.read_text(), points)


def unity_crossing(frequencies, gain):
    """Crossover in Hz and phase margin in degrees, at the crossing with the least margin."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude >= 0
    found = None
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        crossing = math.exp(math.log(frequencies[k]) + share * math.log(frequencies[k + 1] / frequencies[k]))
        margin = 180.0 + float(phase[k] + share * (phase[k + 1] - phase[k]))
        if found is None or margin < found[1]:
            found = (crossing, margin)
    if found is None:
        raise ValueError("loop gain never crosses unity")
    return found


def disagreements(model, bench):
    """Where the model's (crossover, margin) lies outside the tolerance of the bench's."""
    found = []
    ratio = model[0] / bench[0]
    if not 1 / CROSSOVER_RATIO <= ratio <= CROSSOVER_RATIO:
        found.append(f"crossover {model[0] / 1e3:.0f} kHz in the model, {bench[0] / 1e3:.0f} kHz in the ac run")
    if abs(model[1] - bench[1]) > MARGIN_DEG:
        found.append(f"margin {model[1]:.1f} degrees in the model, {bench[1]:.1f} in the ac run")
    return found


def model_loop(design, block, record, load, folder):
    finger = design.finger_width
    passes = block.devices["pass_n"]
    tables = {}
    for name, width in (("nfet", finger), ("pfet", finger), ("pass", passes.w)):
        kind = "nfet" if name == "pass" else name
        made = table.load(folder / f"{kind}_w{width:g}_{CORNER}_{TEMP}.npz")
        assert (made.meta["corner"], made.meta["temperature"]) == (CORNER, TEMP)
        tables[name] = made
    sizes = {
        "finger": finger, "pass_finger": passes.w,
        "input_nf": block.devices["charge_input"].nf, "input_l": block.devices["charge_input"].l,
        "load_nf": block.devices["charge_load"].nf, "load_l": block.devices["charge_load"].l,
        "pass_nf": passes.nf, "pass_l": passes.l,
        "cap_nf": block.devices["charge_compensation"].nf, "cap_l": block.devices["charge_compensation"].l,
        "load_capacitance": LOAD_CAPACITANCE,
    }

    # an ideal reference puts the ladder's current factor at 1
    side = record["units"]["charge_tail"] * REFERENCE / 2
    vout = block.vlow - block_sizing.REGULATION_ERROR
    return loops.charge_loop(tables["nfet"], tables["pfet"], tables["pass"], None, sizes, VDD, vout, load, side)


@pytest.fixture(scope="module")
def figures(tmp_path_factory, sized, report, swept_tables):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    design = fcoc.design.load(sized)
    block = design.blocks["a"]
    record = report["blocks"]["a"]
    nonlinear = record["charge_loop"]["i_nl_ua"] * 1e-6
    loads = sorted({LIGHT_LOAD, nonlinear, HEAVY_LOAD})

    folder = tmp_path_factory.mktemp("charge_loop_ac")
    (folder / "block.spice").write_text(break_charge_loop(fcoc.netlist.block_netlist(design, block)))
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    started = {}
    for load in loads:
        name = f"ac_{load * 1e6:g}u"
        (folder / f"{name}.sp").write_text(deck(folder / "block.spice", load, f"{name}.dat"))
        started[load] = (name, subprocess.Popen(
            [ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))

    # the sweep's fixed point count bounds each run, so no clock limit is set
    results = {}
    for load, (name, process) in started.items():
        stdout, stderr = process.communicate()
        (folder / f"{name}.log").write_text(stdout + stderr)
        if process.returncode != 0:
            pytest.fail(f"ngspice exited {process.returncode} at {load * 1e6:g} uA, log {folder / name}.log")
        frequencies, gain = read_loop_gain(folder / f"{name}.dat", POINTS)
        results[load] = {
            "vout": parse_figure(stdout, "vout_v"),
            "bench": unity_crossing(frequencies, gain),
            "model": model_loop(design, block, record, load, swept_tables).margin(),
        }

    print(f"\nblock A charge loop, {CORNER} {TEMP} C, {VDD} V, {LOAD_CAPACITANCE * 1e12:g} pF")
    print("load uA  VOUT V   model kHz  model deg  ac kHz  ac deg")
    for load, found in results.items():
        print(f"{load * 1e6:7g}  {found['vout']:.4f}  {found['model'][0] / 1e3:9.0f}  {found['model'][1]:9.1f}"
              f"  {found['bench'][0] / 1e3:6.0f}  {found['bench'][1]:6.1f}")
    return {"nonlinear": nonlinear, "vout": block.vlow - block_sizing.REGULATION_ERROR, "results": results}


def test_bench_regulates_where_the_model_is_evaluated(figures):
    # the model takes VOUT at VLOW less the regulation error, so a bench settled
    # elsewhere would compare two different operating points
    for load, found in figures["results"].items():
        assert found["vout"] == pytest.approx(figures["vout"], abs=5e-3), f"{load * 1e6:g} uA"


@pytest.mark.parametrize("point", ["nonlinear", "heavy"])
def test_model_matches_the_ac_run(figures, point):
    load = figures["nonlinear"] if point == "nonlinear" else HEAVY_LOAD
    found = figures["results"][load]
    assert not disagreements(found["model"], found["bench"]), disagreements(found["model"], found["bench"])


def test_margin_rises_with_load(figures):
    light = figures["results"][LIGHT_LOAD]
    heavy = figures["results"][HEAVY_LOAD]
    assert heavy["bench"][1] > light["bench"][1]
    assert heavy["model"][1] > light["model"][1]


def power_law(crossover, slope, phase_at, phase_slope):
    frequencies = np.logspace(3, 9, 241)
    decades = np.log10(frequencies / crossover)
    magnitude = 10 ** (slope * decades)
    phase = np.radians(phase_at + phase_slope * decades)
    return frequencies, magnitude * np.exp(1j * phase)


@pytest.mark.parametrize("slope, phase_at, margin", [(-1.5, -100.0, 80.0), (1.5, -60.0, 120.0)])
def test_crossing_is_found_falling_and_rising(slope, phase_at, margin):
    frequencies, gain = power_law(1.234e6, slope, phase_at, -20.0)
    crossing, found = unity_crossing(frequencies, gain)
    assert crossing == pytest.approx(1.234e6, rel=1e-9)
    assert found == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("phase_slope", [-30.0, 30.0])
def test_least_margin_of_two_crossings_is_taken(phase_slope):
    frequencies = np.logspace(3, 9, 241)
    decades = np.log10(frequencies)

    # above unity from 10 kHz to 1 MHz, the phase 60 degrees apart at the two crossings
    magnitude = 10 ** np.minimum(decades - 4, 6 - decades)
    phase = -90 + phase_slope * (decades - 5)
    gain = magnitude * np.exp(1j * np.radians(phase))
    crossing, margin = unity_crossing(frequencies, gain)
    assert crossing == pytest.approx(1e6 if phase_slope < 0 else 1e4, rel=1e-9)
    assert margin == pytest.approx(60.0, abs=1e-9)


def test_phase_past_minus_180_is_unwrapped():
    frequencies = np.logspace(3, 9, 1201)
    pole = 1e5
    gain = 100 / (1 + 1j * frequencies / pole) ** 3
    ratio = math.sqrt(100 ** (2 / 3) - 1)
    crossing, margin = unity_crossing(frequencies, gain)
    assert crossing == pytest.approx(pole * ratio, rel=1e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=0.1)
    assert margin < -50


@pytest.mark.parametrize("level", [3.0, 0.3])
def test_gain_that_never_crosses_unity_fails(level):
    frequencies = np.logspace(3, 9, 61)
    with pytest.raises(ValueError, match="never crosses unity"):
        unity_crossing(frequencies, level / (1 + 1j * frequencies / 1e12))


def test_model_and_ac_run_agree_just_inside_the_limits():
    assert not disagreements((1.49e6, 50.0), (1e6, 59.9))
    assert not disagreements((1e6, 59.9), (1.49e6, 50.0))


@pytest.mark.parametrize("model, bench", [
    ((1.51e6, 50.0), (1e6, 50.0)),
    ((1e6, 50.0), (1.51e6, 50.0)),
    ((1e6, 60.1), (1e6, 50.0)),
    ((1e6, 50.0), (1e6, 60.1)),
])
def test_model_and_ac_run_disagree_just_past_the_limits(model, bench):
    assert len(disagreements(model, bench)) == 1


def loop_gain_text(rows):
    return " frequency       gain_real       gain_imag      \n" + "".join(f" {row}\n" for row in rows)


def test_clean_loop_gain_is_read():
    text = loop_gain_text(["1.00000000e+03  5.35447076e+01 -2.83877357e+00",
                           "1.02329299e+03  5.35408270e+01 -2.90480937e+00"])
    frequencies, gain = parse_loop_gain(text, 2)
    assert list(frequencies) == [1e3, 1.02329299e3]
    assert gain[0] == complex(53.5447076, -2.83877357)


@pytest.mark.parametrize("text", [
    "",
    loop_gain_text([]),
    " frequency gain_real\n 1e3 5.3e1\n 2e3 5.2e1\n",
    loop_gain_text(["1e3 5.3e1 -2.8", "2e3 5.2e1"]),
    loop_gain_text(["1e3 5.3e1 -2.8", "2e3 nan -2.9"]),
    loop_gain_text(["1e3 5.3e1 -2.8", "2e3 5.2e1 -2.9 0"]),
    loop_gain_text(["1e3 5.3e1 -2.8", "2e3 5.2e1 -2.9e"]),
    loop_gain_text(["1e3 5.3e1 -2.8", "1e3 5.2e1 -2.9"]),
    loop_gain_text(["1e3 5.3e1 -2.8", "2e3 5.2e1 -2.9", "3e3 5.1e1 -3.0"]),
    loop_gain_text(["1e3 5.3e1 -2.8", "2e3 1e999 -2.9"]),
])
def test_garbled_loop_gain_is_refused(text):
    with pytest.raises(ValueError):
        parse_loop_gain(text, 2)


def test_missing_loop_gain_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="not written"):
        read_loop_gain(tmp_path / "ac_15u.dat", 2)


def test_clean_figure_is_read():
    assert parse_figure("No. of Data Rows : 1\nvout_v = 9.716617e-01\n", "vout_v") == 0.9716617


@pytest.mark.parametrize("text", [
    "",
    "vout_v = \n",
    "vout_v = 0.97 V\n",
    "vout_v = nan\n",
    "vout_v = 0.97\nvout_v = 0.97\n",
    "vout_v=0.97\n",
])
def test_garbled_figure_is_refused(text):
    with pytest.raises(ValueError):
        parse_figure(text, "vout_v")
