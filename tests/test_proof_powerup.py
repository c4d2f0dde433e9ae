import dataclasses
from pathlib import Path
from types import SimpleNamespace

import pytest

from fcoc import cli, kit, spec
from fcoc.proof import context, powerup
from fcoc.proof.context import Point, ProofError, Row
from fcoc.sim import figures, runner

from conftest import spec_path
from decks import replace_once

CASES = Path(__file__).parent / "cases"
LOG = CASES / "proof_powerup_tt.txt"
JUST = 1e-4

TT = {
    -40: {"t_window_ms": 80.7642, "vout_end_v": 0.970909, "ladder_end_ua": 0.250077},
    27: {"t_window_ms": 76.0647, "vout_end_v": 0.974032, "ladder_end_ua": 0.25007},
    85: {"t_window_ms": 71.0825, "vout_end_v": 0.976663, "ladder_end_ua": 0.250083},
}


def figures_at(**changes):
    return dict(TT[27], **changes)


@pytest.fixture(scope="module")
def limits():
    """The specification's window and the report's ladder current, without a sizing run."""
    return SimpleNamespace(spec=spec.load(spec_path()), report={"bias": {"ladder_ua": {"least": 0.184}}})


def met(limits, figure, values):
    point = Point("tt", "nom", 27, 1.6)
    return next(row.met for row in powerup.judge(limits, point, values, "run.sp") if row.figure == figure)


# parsing

def test_parse_reads_every_figure_of_each_temperature():
    assert powerup.parse(LOG.read_text()) == TT


def test_parse_reads_the_never_marker():
    found = powerup.parse((CASES / "proof_powerup_never.txt").read_text())
    assert found[85]["t_window_ms"] is None
    assert found[85]["vout_end_v"] == 0.874512
    assert found[27] == TT[27]


@pytest.mark.parametrize("case, message", [
    ("missing", "at 27 C: ladder_end_ua_27: printed 0 times"),
    ("truncated", "at 27 C: t_window_ms_27: printed 0 times"),
    ("garbled", "at -40 C: t_window_ms_m40: '8O.7642' is not a number"),
])
def test_missing_truncated_or_garbled_log_fails(case, message):
    with pytest.raises(ProofError, match=message):
        powerup.parse((CASES / f"proof_powerup_{case}.txt").read_text())


@pytest.mark.parametrize("extra, message", [
    ("vout_end_v_85 = 0.976663\n", "vout_end_v_85: printed 2 times"),
    ("t_window_ms_27 = never\n", "t_window_ms_27: printed 2 times"),
    ("t_window_ms_m40 = 80.7642\n", "t_window_ms_m40: printed 2 times"),
])
def test_doubled_figure_fails(extra, message):
    with pytest.raises(ProofError, match=message):
        powerup.parse(LOG.read_text() + extra)


def test_never_marker_in_other_words_fails():
    text = replace_once(LOG.read_text(), "t_window_ms_85 = 71.0825", "t_window_ms_85 = not in window")
    with pytest.raises(ProofError, match="'not in window' is not a number"):
        powerup.parse(text)


# limits

@pytest.mark.parametrize("vout, inside", [
    (0.90 * (1 - JUST), False), (0.90 * (1 + JUST), True),
    (1.10 * (1 - JUST), True), (1.10 * (1 + JUST), False),
])
def test_vout_just_past_each_edge_of_the_window(limits, vout, inside):
    assert met(limits, "vout_end_v", figures_at(vout_end_v=vout)) is inside


@pytest.mark.parametrize("share, live", [(1 - JUST, False), (1 + JUST, True)])
def test_ladder_just_past_the_dead_threshold(limits, share, live):
    assert powerup.ladder_dead_ua(limits) == pytest.approx(0.0184)
    assert met(limits, "ladder_end_ua", figures_at(ladder_end_ua=0.0184 * share)) is live


def test_never_in_the_window_is_a_miss(limits):
    assert met(limits, "t_window_ms", figures_at(t_window_ms=None)) is False
    assert met(limits, "t_window_ms", figures_at()) is True


def test_report_without_the_ladder_current_fails(limits):
    bare = SimpleNamespace(spec=limits.spec, report={"bias": {}})
    with pytest.raises(ProofError, match="bias.ladder_ua.least"):
        powerup.judge(bare, Point("tt", "nom", 27, 1.6), figures_at(), "run.sp")


def test_every_row_states_its_load_and_limit(limits):
    rows = powerup.judge(limits, Point("ss", "nom", -40, 1.6), figures_at(), "run.sp")
    assert [row.figure for row in rows] == list(powerup.FIGURES)
    assert all(row.case == "ss, -40 C, res nom, 1.6 V, no load" for row in rows)
    assert all(row.limit and row.deck == "run.sp" for row in rows)


# slowest power-up

def window_row(case, value):
    return Row(case, "t_window_ms", value, "", value is not None, "run.sp")


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_is_the_latest_entry_in_either_order(order):
    rows = [window_row("ss, -40 C", 81.44), window_row("sf, -40 C", 83.68)][::order]
    assert powerup.slowest(rows).case == "sf, -40 C"


@pytest.mark.parametrize("order", [1, -1])
def test_never_in_the_window_is_slowest_in_either_order(order):
    rows = [window_row("sf, -40 C", 83.68), window_row("fs, 85 C", None)][::order]
    assert powerup.slowest(rows).case == "fs, 85 C"


def test_slowest_of_no_rows_fails():
    with pytest.raises(ProofError):
        powerup.slowest([])


# runs

@pytest.fixture(scope="module")
def regulator(sized):
    assert cli.main(["netlist", str(sized), "--out", str(sized.parent)]) == 0
    return context.load(spec.load(spec_path()), sized)


@pytest.fixture(scope="module")
def tt_rows(regulator, tmp_path_factory):
    folder = tmp_path_factory.mktemp("powerup")
    return folder, powerup.run(regulator, folder, workers=1, processes=("tt",))


def test_power_up_at_tt_meets_every_row(tt_rows):
    folder, rows = tt_rows
    assert len(rows) == len(kit.TEMPERATURES) * len(powerup.FIGURES)
    assert all(row.met for row in rows), [row.message() for row in rows if not row.met]
    assert {row.deck for row in rows} == {str(folder / "powerup_tt" / "run.sp")}


def test_looped_deck_runs_each_temperature(tt_rows):
    folder, _ = tt_rows
    log = (folder / "powerup_tt" / "run.log").read_text()
    for temperature in kit.TEMPERATURES:
        assert f"Doing analysis at TEMP = {temperature:.6f}" in log


def standalone_deck(regulator, temperature):
    stop = powerup.RAMP_MS + powerup.SETTLE_MS
    step = powerup.RAMP_MS / powerup.STEPS
    lines = ["power-up at tt alone", *kit.model_lines("tt"), *regulator.regulator_includes(),
             f".temp {temperature}",
             f"vdd vdd 0 pwl(0 0 {powerup.RAMP_MS}m 1.6)", f"vset vset 0 {regulator.record.vset}",
             "xdut vdd 0 vset vout fcoc3",
             ".option method=gear reltol=1e-4",
             ".control", f"tran {step}m {stop}m 0 {step}m uic",
             f"meas tran vout_end find v(vout) at={stop}m", "meas tran entry when v(vout)=0.9 cross=last",
             "meas tran top max v(vout)", "let entry_ms = entry * 1e3",
             "echo \"vout_alone = $&vout_end\"", "echo \"entry_alone = $&entry_ms\"", "echo \"top_alone = $&top\"",
             ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("temperature", [27, -40])
def test_looped_deck_agrees_with_a_standalone_deck(tt_rows, regulator, tmp_path, temperature):
    _, rows = tt_rows
    looped = {row.figure: row.value for row in rows if row.case.startswith(f"tt, {temperature} C,")}
    log = runner.run([runner.Job("alone", standalone_deck(regulator, temperature))], tmp_path)[0].log
    alone = figures.parse(log, ["vout_alone", "entry_alone", "top_alone"])

    # VOUT never rises through 1.10 V, so the last crossing of 0.90 V is the window entry
    assert alone["top_alone"] < 1.10
    assert looped["t_window_ms"] == pytest.approx(alone["entry_alone"], abs=0.05)
    assert looped["vout_end_v"] == pytest.approx(alone["vout_alone"], abs=0.5e-3)


def test_vout_outside_the_window_prints_the_never_marker(regulator, tmp_path):
    text = powerup.deck(regulator, "tt", temperatures=(27,))
    text = replace_once(text, f"vset vset 0 {regulator.record.vset}", "vset vset 0 1.3")
    log = runner.run([runner.Job("high_vset", text)], tmp_path)[0].log
    found = powerup.parse(log, temperatures=(27,))[27]
    assert found["t_window_ms"] is None
    assert found["vout_end_v"] > 1.10
    rows = powerup.judge(regulator, Point("tt", "nom", 27, 1.6), found, "run.sp")
    assert not any(row.met for row in rows if row.figure != "ladder_end_ua")


def cut_deck(surgery):
    deck = powerup.deck

    def cut(regulator, process, temperatures=kit.TEMPERATURES):
        return surgery(deck(regulator, process, (-40, 27)))
    return cut


def quit_after_first(text):
    return replace_once(text, "* 27 C\n", "quit\n* 27 C\n")


def stop_half_way(text):
    stop = powerup.RAMP_MS + powerup.SETTLE_MS
    step = powerup.RAMP_MS / powerup.STEPS
    first, second = text.split("* 27 C\n")
    return first + "* 27 C\n" + replace_once(second, f"tran {step:g}m {stop:g}m", f"tran {step:g}m {stop / 2:g}m")


@pytest.mark.parametrize("surgery, message", [(quit_after_first, "at 27 C"), (stop_half_way, "at 27 C")])
def test_deck_that_dies_half_way_fails(regulator, tmp_path, monkeypatch, surgery, message):
    monkeypatch.setattr(powerup, "deck", cut_deck(surgery))
    with pytest.raises(ProofError, match=message):
        powerup.run(regulator, tmp_path, workers=1, processes=("tt",))


def test_failed_ngspice_run_fails(regulator, tmp_path, monkeypatch):
    def failed(jobs, root, workers=None):
        raise runner.SimulationError("1 of 1 ngspice jobs failed: powerup_tt (exit 1)")
    monkeypatch.setattr(powerup.runner, "run", failed)
    with pytest.raises(ProofError, match="powerup_tt"):
        powerup.run(regulator, tmp_path, processes=("tt",))


def test_deck_that_ngspice_refuses_fails(regulator, tmp_path, monkeypatch):
    monkeypatch.setattr(powerup, "deck", cut_deck(lambda text: text.replace(".endc", ".endc\n.include nowhere.spice")))
    with pytest.raises(ProofError, match="ngspice jobs failed"):
        powerup.run(regulator, tmp_path, workers=1, processes=("tt",))


def test_missing_netlist_fails(regulator, tmp_path):
    with pytest.raises(ProofError, match="was not written"):
        powerup.deck(dataclasses.replace(regulator, netlists=tmp_path), "tt")
