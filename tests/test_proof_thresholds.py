import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fcoc import cli, kit, spec
from fcoc.proof import ProofError, context, summary, thresholds, verdict
from fcoc.proof.context import Point, Row
from fcoc.sim import runner

from conftest import ROOT, spec_path

CASES = ROOT / "tests" / "cases"
LOG = CASES / "proof_thresholds_tt_nom.txt"
BLOCKS = ["a", "b", "c"]
PREFIXES = [f"p{index}" for index in range(6)]
NOMINAL = Point("tt", "nom", 27, 1.6)


@pytest.fixture(scope="module")
def proof_context(sized):
    assert cli.main(["netlist", str(sized), "--out", str(sized.parent)]) == 0
    return context.load(spec.load(spec_path()), sized)


@pytest.fixture(scope="module")
def nominal_run(proof_context, tmp_path_factory):
    """tt, 27 C, 1.6 V as the second point of a looped corner deck, and alone, and two looped seeds."""
    root = tmp_path_factory.mktemp("proof_thresholds")
    looped = [Point("tt", "nom", 85, 1.8), NOMINAL]
    plan = [("looped", thresholds.corner_deck(proof_context, "tt", "nom", looped), [("p1", "nominal", NOMINAL)]),
            ("alone", thresholds.corner_deck(proof_context, "tt", "nom", [NOMINAL]), [("p0", "nominal", NOMINAL)]),
            ("seeds", thresholds.seed_deck(proof_context, seeds=(1, 2)), [("s2", "seed 2", None)])]
    results = runner.run([runner.Job(name, text) for name, text, _ in plan], root, 2)
    found = {name: thresholds.read(result.log, [cases[0][0]], BLOCKS, name)[cases[0][0]]
             for (name, _, cases), result in zip(plan, results)}
    return found, plan, root


# limits

@pytest.mark.parametrize("measured, met", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_threshold_just_past_20_mv_either_side(measured, met):
    row = thresholds.threshold_row("case", "low_a", measured, 1.0, "deck")
    assert row.met is met
    assert row.error == pytest.approx(measured - 1.0)


@pytest.mark.parametrize("share, met", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_quiescent_just_past_25_percent_either_side(share, met):
    assert thresholds.quiescent_row("case", 2.0 * share, 2.0, "deck").met is met


def rows_with(errors):
    return [Row(f"case {index}", "threshold low_a", 1.0 + error, "limit", True, "deck", error)
            for index, error in enumerate(errors)]


@pytest.mark.parametrize("errors", [(0.005, -0.012, 0.011), (-0.012, 0.011, 0.005), (0.011, 0.005, -0.012)])
def test_worst_threshold_in_any_order(errors):
    assert thresholds.worst(rows_with(errors)).error == -0.012


def test_worst_without_errors_fails():
    with pytest.raises(ProofError, match="carries no error"):
        thresholds.worst(rows_with((0.001,)) + [Row("x", "threshold low_b", 1.0, "limit", True, "deck")])
    with pytest.raises(ProofError, match="no rows"):
        thresholds.worst([])


GOOD = {"low_c": 0.922, "low_b": 0.952, "low_a": 0.981, "high_a": 1.017, "high_b": 1.047, "high_c": 1.077,
        "iq_ua": 2.8}


@pytest.mark.parametrize("first, second", [("low_a", "high_a"), ("low_b", "low_a"), ("high_c", "high_b")])
def test_order_catches_two_sections_swapped(first, second):
    swapped = dict(GOOD, **{first: GOOD[second], second: GOOD[first]})
    rows = thresholds.order_rows("case", swapped, BLOCKS, 0.020, "a", "deck")
    assert [row.figure for row in rows if not row.met and "order" in row.figure]
    assert all(row.met for row in thresholds.order_rows("case", GOOD, BLOCKS, 0.020, "a", "deck"))


@pytest.mark.parametrize("band, met", [(0.0201, True), (0.0199, False)])
def test_dead_band_just_past_the_stated_least(band, met):
    found = dict(GOOD, high_a=GOOD["low_a"] + band)
    row = thresholds.order_rows("case", found, BLOCKS, 0.020, "a", "deck")[-1]
    assert row.figure == "threshold dead band a" and row.met is met


def test_verdict_of_a_pending_section():
    missed = Row("tt", "pm", 12.4, "at least 45", False, "deck")
    met = Row("tt", "pm", 50.0, "at least 45", True, "deck")
    assert verdict("loops", [missed, met], {"proof:loops"})[1] is False
    assert verdict("loops", [met], {"proof:loops"})[1] is True
    assert verdict("loops", [missed], set())[1] is True
    assert verdict("loops", [], {"proof:loops"})[1] is True
    assert verdict("thresholds", [met], set()) == ([], False)


# inputs

def test_log_is_read_at_every_point():
    found = thresholds.read(LOG.read_text(), PREFIXES, BLOCKS, "fixture")
    assert found["p2"]["low_a"] == 0.981541 and found["p5"]["iq_ua"] == 2.88718


def test_truncated_log_fails():
    text = LOG.read_text()
    with pytest.raises(ProofError, match="p3_"):
        thresholds.read(text[:text.index("p3_high_a")], PREFIXES, BLOCKS, "fixture")


@pytest.mark.parametrize("old, new, message", [
    ("p1_low_b = 0.951604", "p1_low_b = 0.95l604", "p1_low_b: '0.95l604' is not a number"),
    ("p4_iq_ua = 2.86509", "p4_iq_ua = nan", "p4_iq_ua: 'nan' is not a number"),
    ("p0_high_c = 1.0777", "p0_high_c = 1.0777\np0_high_c = 1.0779", "p0_high_c: printed 2 times"),
    ("p5_low_c = 0.926371\n", "", "p5_low_c: printed 0 times"),
])
def test_garbled_log_fails(old, new, message):
    text = LOG.read_text()
    assert text.count(old) == 1
    with pytest.raises(ProofError, match=re.escape(message)):
        thresholds.read(text.replace(old, new), PREFIXES, BLOCKS, "fixture")


def test_missing_design_or_report_fails(sized, tmp_path):
    with pytest.raises(ProofError, match="cannot read"):
        context.load(spec.load(spec_path()), tmp_path / "design.json")
    shutil.copy(sized, tmp_path / "design.json")
    with pytest.raises(ProofError, match="cannot read .*report.json"):
        context.load(spec.load(spec_path()), tmp_path / "design.json")
    (tmp_path / "report.json").write_text('{"margins": ')
    with pytest.raises(ProofError, match="not valid JSON"):
        context.load(spec.load(spec_path()), tmp_path / "design.json")


def test_report_without_a_prediction_fails(proof_context):
    with pytest.raises(ProofError, match="no prediction at tt, 26 C"):
        thresholds.predicted(proof_context.report, "tt", 26, "nom", 1.6)
    with pytest.raises(ProofError, match="no least dead band"):
        thresholds.least_dead_band({})
    with pytest.raises(ProofError, match="no quiescent rows"):
        thresholds.predicted_quiescent({"quiescent": {}}, "nom", 27)


def test_missing_netlist_fails(proof_context, tmp_path):
    moved = context.Context(proof_context.spec, proof_context.record, proof_context.data, proof_context.report,
                            tmp_path, proof_context.ladder, proof_context.design_path)
    with pytest.raises(ProofError, match="was not written"):
        thresholds.corner_deck(moved, "tt", "nom", [NOMINAL])


# taps

def test_taps_sit_on_the_ratios(proof_context):
    rows = thresholds.tap_rows(proof_context)
    assert len(rows) == 6 and all(row.met for row in rows)
    assert 0 < thresholds.quantisation(proof_context.ladder) < 1e-3


@pytest.mark.parametrize("share, met", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_tap_just_past_the_quantisation(proof_context, share, met):
    tolerance = thresholds.quantisation(proof_context.ladder)
    voltage = proof_context.ladder.tap_voltages()["low_a"]
    ratio = (voltage + share * tolerance) / proof_context.spec.vset
    moved = dataclasses.replace(proof_context.spec, low=(ratio,) + tuple(proof_context.spec.low[1:]))
    shifted = dataclasses.replace(proof_context, spec=moved)
    row = thresholds.tap_rows(shifted)[0]
    assert row.figure == "threshold tap low_a (low_a)" and row.met is met


def test_swapped_wiring_misses_the_ratios(proof_context):
    data = json.loads(json.dumps(proof_context.record.ladder))
    data["wiring"]["a"] = {"vlow": "high_a", "vhigh": "low_a"}
    swapped = dataclasses.replace(proof_context, record=dataclasses.replace(proof_context.record, ladder=data))
    missed = [row.figure for row in thresholds.tap_rows(swapped) if not row.met]
    assert missed == ["threshold tap low_a (high_a)", "threshold tap high_a (low_a)"]


# runs

def test_looped_point_matches_the_deck_alone(nominal_run):
    found, _, _ = nominal_run
    for name in thresholds.names(BLOCKS):
        assert found["looped"][name] == pytest.approx(found["alone"][name], abs=2e-4), name


def test_looped_seed_matches_a_deck_of_its_own_seed(nominal_run, proof_context, tmp_path):
    found, _, _ = nominal_run
    text = thresholds.seed_deck(proof_context, seeds=(2,))
    text = text.replace("setseed 2\nmc_source\n", "").replace(".control", ".option seed=2\n.control", 1)
    alone = runner.run([runner.Job("seed_alone", text)], tmp_path)[0]
    single = thresholds.read(alone.log, ["s2"], BLOCKS, "seed_alone")["s2"]
    for name in thresholds.names(BLOCKS):
        assert found["seeds"][name] == pytest.approx(single[name], abs=2e-4), name


def test_seeds_draw_their_own_mismatch(nominal_run, proof_context):
    found, _, _ = nominal_run
    assert found["seeds"]["low_a"] != pytest.approx(found["alone"]["low_a"], abs=1e-4)
    kit.check_deck(thresholds.seed_deck(proof_context, seeds=(1,)))


def test_nominal_against_the_signoff_benches(nominal_run, tmp_path):
    """The block bench's trip points and the dc bench's supply current at tt, 27 C, 1.6 V.

    The block bench drives block A from ideal 0.98 V and 1.02 V sources, where the proof reads the
    ladder's taps, so the two agree to a few millivolts; a swapped edge is 40 mV away.
    """
    found, _, _ = nominal_run
    figures = {}
    for bench in ("block", "dc"):
        process = subprocess.run(["signoff", "sim", "signoff/fcoc3.toml", bench, "--corner", "tt", "--schematic",
                                  "--samples", "0", "--at", "vdd=1.6"], cwd=ROOT, capture_output=True, text=True)
        assert process.returncode == 0, process.stdout + process.stderr
        line = re.search(rf"(?m)^{bench} tt temp=27 vdd=1.6: (.*)$", process.stdout)
        assert line, process.stdout
        figures.update((name, float(value)) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", line.group(1)))
    assert found["alone"]["low_a"] == pytest.approx(figures["trip_charge_v"], abs=0.005)
    assert found["alone"]["high_a"] == pytest.approx(figures["trip_discharge_v"], abs=0.005)
    assert found["alone"]["iq_ua"] == pytest.approx(figures["iq_ua"], rel=0.05)


@pytest.mark.parametrize("stop, raised", [("quit 1", "ngspice jobs failed"), ("quit 0", "printed no usable figure")])
def test_deck_that_dies_half_way_fails(proof_context, tmp_path, stop, raised):
    chosen = [Point("tt", "nom", 27, 1.6), Point("tt", "nom", 27, 1.8)]
    text = thresholds.corner_deck(proof_context, "tt", "nom", chosen)
    text = text.replace("* tt, 27 C, res nom, 1.8 V", f"* tt, 27 C, res nom, 1.8 V\n{stop}")
    plan = [("dies", text, [(f"p{index}", point.label, point) for index, point in enumerate(chosen)])]
    with pytest.raises(ProofError, match=raised):
        thresholds.execute(proof_context, plan, tmp_path, 1)


def test_failed_threshold_is_named_and_fails(proof_context, tmp_path, monkeypatch):
    """A sizing whose prediction is 30 mV off: the proof exits non-zero and names the threshold."""
    report = json.loads(json.dumps(proof_context.report))
    for row in report["thresholds"]:
        if row["block"] == "b":
            row["vlow"] += 0.030
    shifted = context.Context(proof_context.spec, proof_context.record, proof_context.data, report,
                              proof_context.netlists, proof_context.ladder, proof_context.design_path)
    point = [("p0", NOMINAL.label, NOMINAL)]
    plan = [("shifted", thresholds.corner_deck(shifted, "tt", "nom", [NOMINAL]), point)]
    rows, currents = thresholds.execute(shifted, plan, tmp_path, 1)
    assert [row.figure for row in rows if not row.met] == ["threshold low_b"]
    assert all(row.met for row in currents)
    problems, fails = verdict("thresholds", rows, set())
    assert fails and len(problems) == 1 and "FAIL threshold low_b" in problems[0]


@pytest.mark.parametrize("bands", [(0.031, 0.0267, 0.029), (0.0267, 0.031, 0.029), (0.029, 0.031, 0.0267)])
def test_summary_names_the_least_dead_band_and_the_worst_error(bands):
    rows = [Row(f"seed {index}", "threshold dead band a", band, "at least 20 mV", True, "deck")
            for index, band in enumerate(bands)]
    rows += rows_with((0.004, -0.0127, 0.003))
    currents = [Row(f"point {index}", "quiescent current iq_ua", 2.8, "limit", True, "deck", share)
                for index, share in enumerate((0.05, -0.164, 0.12))]
    lines = summary({"thresholds": rows, "quiescent": currents})
    assert lines[0] == "largest section error -12.7 mV (low_a at case 1)"
    assert lines[1] == f"least dead band 26.7 mV (a at seed {bands.index(0.0267)})"
    assert lines[2] == "largest quiescent error -16.4% (2.800 uA at point 1)"


def test_runner_counts_the_cores_it_is_given(monkeypatch):
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {0, 1})
    assert runner.cores() == 2
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {4, 5, 6})
    assert runner.cores() == 3


def test_a_proof_that_passes_never_says_threshold(proof_context):
    """The threshold_swap fault is caught by the word, so a met proof must not print it."""
    rows = [thresholds.threshold_row("tt, 27 C", "low_a", 0.981, 0.980, "deck"),
            Row("seed 1", "threshold dead band a", 0.03, "at least 20 mV", True, "deck")]
    currents = [thresholds.quiescent_row("tt, 27 C", 2.8, 2.877, "deck")]
    printed = summary({"thresholds": rows, "quiescent": currents})
    printed += verdict("thresholds", rows, set())[0] + verdict("quiescent", currents, set())[0]
    assert printed and not [line for line in printed if "threshold" in line.lower()]
    missed = [thresholds.threshold_row("tt, 27 C", "low_a", 1.021, 0.980, "deck")]
    assert "threshold low_a" in verdict("thresholds", missed, set())[0][0]


def test_proof_without_the_kit_fails_with_a_message(monkeypatch, sized, capsys):
    monkeypatch.setattr(kit, "NAME", "nokit")
    assert cli.main(["proof", str(spec_path()), "--design", str(sized), "--out", "/dev/null/never"]) == 1
    assert "model file not found" in capsys.readouterr().err
