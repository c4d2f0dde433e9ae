import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import fcoc.design  # noqa: E402
from fcoc import sizing  # noqa: E402
import fcoc.netlist  # noqa: E402
from fcoc import kit  # noqa: E402

BENCH = ROOT / "benches" / "block.sp"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

CORNER = "tt"
TEMP = 27
VDD = 1.6

# the estimate came within 0.08 mV of the bench at all 30 corner points, and the
# bench interpolates 2.5 mV steps to within 0.1 mV. half a millivolt still separates it
# from VLOW alone (0.87 mV off) and from a VLOW and VHIGH swap (40 mV off).
TOLERANCE_V = 0.5e-3

BENCH_FIGURES = ("trip_charge_v", "trip_discharge_v", "iblock_ua")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        name = next((name for name in names if re.search(rf"(?<!\w){name}(?!\w)", line)), None)
        if name is None:
            continue
        match = re.fullmatch(rf"({re.escape(name)}) = ({NUMBER})", line)
        if not match:
            raise ValueError(f"not a 'name = number' line: {line!r}")
        if name in found:
            raise ValueError(f"{name} printed twice")
        value = float(match[2])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {line!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def swap_charge_inputs(netlist):
    def swap(match):
        gate = {"VLOW": "VOUT", "VOUT": "VLOW"}[match[3]]
        return f"{match[1]}{match[2]}{gate}"

    swapped, count = re.subn(r"(?m)^(XC[12] )(\S+ )(VLOW|VOUT)(?= )", swap, netlist)
    assert count == 2, "XC1 and XC2 not found with VLOW and VOUT on their gates"
    return swapped


def circuit_and_control(bench_text):
    title, body = bench_text.split("\n", 1)
    circuit, control = re.split(r"(?im)^\.control\b", body, maxsplit=1)
    return title, circuit, ".control" + re.sub(r"(?im)^\.end\s*$", "", control)


def deck(title, netlist_path, body):
    text = "\n".join([
        title,
        *kit.model_lines(CORNER),
        f".option temp={TEMP}",
        f".include {netlist_path}",
        f".param vdd={VDD}",
        body,
        ".end",
        "",
    ])
    kit.check_deck(text)
    return text


def operating_point_control(vlow):
    # the kit devices are subcircuits, so their inner device is m.<instance>.msky130...
    charge_input = "@m.xdut.xc2.msky130_fd_pr__nfet_01v8"
    charge_load = "@m.xdut.xc4.msky130_fd_pr__pfet_01v8"
    return "\n".join([
        ".control",
        f"alter vout dc = {vlow}",
        "op",
        f"let input_gm = {charge_input}[gm]",
        f"let input_gds = {charge_input}[gds]",
        f"let load_gds = {charge_load}[gds]",
        "let load_c_v = v(xdut.load_c)",
        "let vdd_v = v(vdd)",
        "let gate_p_v = v(xdut.gate_p)",
        "print input_gm input_gds load_gds load_c_v vdd_v gate_p_v",
        ".endc",
    ])


@pytest.fixture(scope="module")
def runs(tmp_path_factory, sized, swept_tables):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    design = fcoc.design.load(sized)
    block = design.blocks["a"]
    netlist = fcoc.netlist.block_netlist(design, block)
    title, circuit, control = circuit_and_control(BENCH.read_text())

    folder = tmp_path_factory.mktemp("block_trip")
    (folder / "block.spice").write_text(netlist)
    (folder / "swapped.spice").write_text(swap_charge_inputs(netlist))
    decks = {
        "bench": deck(title, folder / "block.spice", circuit + control),
        "operating_point": deck(title, folder / "block.spice", circuit + operating_point_control(block.vlow)),
        "swapped": deck(title, folder / "swapped.spice", circuit + control),
    }

    # all decks at once
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    (folder / ".spiceinit").write_text(SPICEINIT)
    started = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        started[name] = subprocess.Popen(
            [ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    results = {}
    for name, process in started.items():
        stdout, stderr = process.communicate(timeout=120)
        (folder / f"{name}.log").write_text(stdout + stderr)
        results[name] = (process.returncode, stdout, stderr)
    return {"block": block, "results": results, "record": json.loads(sized.read_text()),
            "report": json.loads(sizing.report_path(sized).read_text()), "tables": swept_tables}


def test_charge_trip_matches_hand_estimate(runs):
    block = runs["block"]
    returncode, stdout, stderr = runs["results"]["bench"]
    assert returncode == 0, stderr
    trip = parse_figures(stdout, BENCH_FIGURES)["trip_charge_v"]

    returncode, stdout, stderr = runs["results"]["operating_point"]
    assert returncode == 0, stderr
    point = parse_figures(stdout, ("input_gm", "input_gds", "load_gds", "load_c_v", "vdd_v"))
    assert point["vdd_v"] == pytest.approx(VDD)

    # the output sits at the diode voltage when balanced and has to fall to VDD/2
    gain = point["input_gm"] / (point["input_gds"] + point["load_gds"])
    estimate = block.vlow + (point["load_c_v"] - VDD / 2) / gain
    assert 30 < gain < 300
    assert abs(trip - estimate) < TOLERANCE_V, (
        f"trip_charge_v {trip:.6f} V, estimate {estimate:.6f} V (gain {gain:.1f})")


def test_swapped_charge_inputs_fail_the_measure(runs):
    returncode, stdout, stderr = runs["results"]["swapped"]
    assert returncode != 0
    assert "an output does not fall as VOUT rises" in stdout, stdout
    assert not re.search(r"(?m)^trip_charge_v\b", stdout)


@pytest.mark.parametrize("line", [
    "trip_charge_v = 0.98 V",
    "trip_charge_v = ",
    "trip_charge_v = nan",
    "trip_charge_v =0.98",
    "trip_charge_v = 0.98trip_discharge_v = 1.016",
    "  trip_charge_v = 0.98",
])
def test_garbled_line_is_refused(line):
    text = f"{line}\ntrip_discharge_v = 1.016\niblock_ua = 0.539\n"
    with pytest.raises(ValueError):
        parse_figures(text, BENCH_FIGURES)


def test_clean_lines_are_read():
    text = "No. of Data Rows : 281\ntrip_charge_v = 0.980875\ntrip_discharge_v = 1.01652\niblock_ua = 5.3898e-01\n"
    assert parse_figures(text, BENCH_FIGURES) == {
        "trip_charge_v": 0.980875, "trip_discharge_v": 1.01652, "iblock_ua": 0.53898}


def design_record(runs):
    from fcoc.sizing import ladder

    record, report = runs["record"], runs["report"]
    taps = ladder.from_json(record["ladder"], record["vset"]).tap_voltages("nom", TEMP)
    row = next(r for r in report["thresholds"] if (r["corner"], r["temperature"], r["res"], r["vdd"], r["block"])
               == (CORNER, TEMP, "nom", VDD, "a"))
    return record, report, taps, row


def test_predicted_offsets_match_the_bench(runs):
    # the sizing predicts each threshold as its tap plus the comparator's systematic offset
    _, _, taps, row = design_record(runs)
    returncode, stdout, stderr = runs["results"]["bench"]
    assert returncode == 0, stderr
    bench = parse_figures(stdout, BENCH_FIGURES)
    assert (row["vlow"] - taps["low_a"]) == pytest.approx(bench["trip_charge_v"] - 0.98, abs=1e-3)
    assert (row["vhigh"] - taps["high_a"]) == pytest.approx(bench["trip_discharge_v"] - 1.02, abs=1e-3)


def test_predicted_block_current_matches_the_bench(runs):
    from fcoc.devices import table
    from fcoc.sizing import block_sizing, predict

    # the bench holds VOUT at 1.0 V, where the discharge pair's VOUT side carries more than at rest
    record, report, _, _ = design_record(runs)
    report = report["blocks"]["a"]
    devices = record["block"]["a"]["devices"]
    unit = record["block"]["a"]["bias_na"] * 1e-9
    nfet = table.load(runs["tables"] / f"nfet_w{block_sizing.FINGER:g}_{CORNER}_{TEMP}.npz")
    share = block_sizing.rest_share([nfet], 1.0, 1.02, report["units"]["discharge_tail"] * unit,
                            devices["discharge_input"]["nf"] * block_sizing.FINGER)[0]

    # the clamp's bias comes from VOUT, which the bench forces, so iblock_ua leaves it out
    predicted = (predict.block_units(report, share) - report["units"]["clamp_bias"]) * unit * 1e6
    returncode, stdout, stderr = runs["results"]["bench"]
    assert returncode == 0, stderr
    assert parse_figures(stdout, BENCH_FIGURES)["iblock_ua"] == pytest.approx(predicted, rel=0.1)


def test_predicted_gate_p_rest_matches_the_operating_point(runs):
    import types

    from fcoc.devices import table
    from fcoc.sizing import block_sizing

    # the clamp holds gate_p about 0.17 V above VOUT, so 40 mV catches half or twice that lift
    returncode, stdout, stderr = runs["results"]["operating_point"]
    assert returncode == 0, stderr
    simulated = parse_figures(stdout, ("gate_p_v",))["gate_p_v"]
    _, report, _, _ = design_record(runs)
    block = runs["block"]
    units = report["blocks"]["a"]["units"]
    folder = runs["tables"]
    tables = [(table.load(folder / f"nfet_w2_{CORNER}_{TEMP}.npz"), table.load(folder / f"pfet_w2_{CORNER}_{TEMP}.npz"),
               table.load(folder / f"nfet_w7_{CORNER}_{TEMP}.npz"))]
    factors = {("high", TEMP): 1.0, ("low", TEMP): 1.0}
    rows = block_sizing.clamp_rest(tables, types.SimpleNamespace(vdd_max=VDD), factors, block.vlow, block.bias_na * 1e-9,
                           units["clamp_bias"], block.devices["clamp_diode"].nf, units["discharge_tail"] / 2,
                           block.devices["pass_p"].total_width)
    predicted = rows[0]["rest"]
    assert simulated > block.vlow
    print(f"gate_p rest: simulated {simulated:.4f} V, predicted {predicted:.4f} V")
    assert abs(predicted - simulated) < 0.04, f"gate_p rests at {simulated:.4f} V, predicted {predicted:.4f} V"
