import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "tests") not in sys.path:
    sys.path.insert(0, str(ROOT / "tests"))

from fcoc import cli, kit, spec  # noqa: E402
from fcoc.proof import context as proof_context  # noqa: E402
from fcoc.proof import loops  # noqa: E402
from fcoc.proof.context import Point, ProofError  # noqa: E402
from fcoc.sim import runner  # noqa: E402
from decks import replace_once  # noqa: E402
from test_charge_loop_ac import POINTS, break_charge_loop, loop_gain_lines, read_loop_gain, unity_crossing  # noqa: E402
from test_discharge_loop_ac import NODESET, break_discharge_loop  # noqa: E402

SPEC = ROOT / "specs" / "fcoc3.toml"
CASES = ROOT / "tests" / "cases"
CLEAN_LOG = CASES / "proof_loops_tt_nom.txt"
TT_NOM = ("tt", "nom")

# tt, 27 C, 1.6 V is the third point of its corner set, after a change of temperature and of supply
POINT = Point("tt", "nom", 27, 1.6)

# the looped deck and a deck of its own agreed within 0.12 degrees and 0.25 % at this point. a gain
# off by a factor of 2 moves the crossover by more than 2 % unless the gain falls faster than
# 700 dB a decade there, and a swapped sense moves the margin by 180 degrees
MARGIN_TOLERANCE_DEG = 0.5
CROSSOVER_TOLERANCE = 0.02

ROWS_A_POINT = 13


@pytest.fixture(scope="module")
def design(sized):
    assert cli.main(["netlist", str(sized), "--out", str(sized.parent)]) == 0
    return proof_context.load(spec.load(SPEC), sized)


@pytest.fixture(scope="module")
def corner_set(design, tmp_path_factory):
    """The rows and the log of the section's run at tt, res nom, its six points in one ngspice run."""
    root = tmp_path_factory.mktemp("proof_loops")
    rows = loops.measured(design, root, [TT_NOM], workers=1)
    log = root / "loops_tt_nom" / "run.log"
    return rows, log


def rows_at(rows, figure, point=POINT):
    return [row for row in rows if row.figure == figure and row.case.startswith(point.label + ",")]


def reversed_sweep(text, point):
    """Deliberate test bug: the point's first sweep runs from 1 GHz down to 1 kHz."""
    head, tail = text.split(f"\n* {point.label}\n", 1)
    sweep = f"\nac {loops.SWEEP}\n"
    assert sweep in tail
    return f"{head}\n* {point.label}\n" + tail.replace(sweep, "\nac dec 100 1g 1k\n", 1)


def quit_before(text, point, code=""):
    """Deliberate test bug: ngspice quits, with code, just before the point's lines."""
    command = f"quit {code}".strip()
    return replace_once(text, f"\n* {point.label}\n", f"\n{command}\n* {point.label}\n")


@pytest.mark.parametrize("value, met", [(44.99, False), (45.0, True), (45.01, True), (None, False)])
def test_margin_is_judged_at_the_limit(value, met):
    row = loops.judged("tt, 27 C, res nom, 1.6 V", "pm_discharge_a_10ua_deg", value, 45.0, True, "run.sp")
    assert row.met is met
    assert row.limit == "at least 45 deg"


@pytest.mark.parametrize("value, met", [(1.01, False), (1.0, True), (0.99, True)])
def test_peaking_is_judged_at_the_limit(value, met):
    row = loops.judged("tt, 27 C, res nom, 1.6 V", "peaking_servo_db", value, 1.0, False, "run.sp", "dB")
    assert row.met is met


def made(figure, values, at_least=True):
    return [loops.judged(f"case {index}", figure, value, 45.0 if at_least else 1.0, at_least, "run.sp")
            for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [[52.5, 12.4, 31.0], [31.0, 12.4, 52.5]])
def test_least_margin_is_the_worst_in_either_order(values):
    assert loops.worst(made("pm_discharge_a_10ua_deg", values)).value == 12.4


@pytest.mark.parametrize("values", [[0.2, 1.36, 0.7], [0.7, 1.36, 0.2]])
def test_most_peaking_is_the_worst_in_either_order(values):
    assert loops.worst(made("peaking_servo_db", values, at_least=False)).value == 1.36


@pytest.mark.parametrize("values", [[52.5, None, 12.4], [12.4, None, 52.5]])
def test_loop_with_no_crossing_is_the_worst(values):
    assert loops.worst(made("pm_charge_a_2ua_deg", values)).value is None


def test_worst_of_two_figures_is_refused():
    rows = made("pm_charge_a_2ua_deg", [30.0]) + made("pm_charge_a_20ua_deg", [60.0])
    with pytest.raises(ProofError, match="more than one figure"):
        loops.worst(rows)


def test_clean_log_gives_every_row(design):
    rows = loops.log_rows(design, *TT_NOM, CLEAN_LOG)
    assert len(rows) == ROWS_A_POINT * 6
    [row] = rows_at(rows, "pm_discharge_a_10ua_deg")
    assert row.value == 12.1921 and not row.met
    assert row.deck == str(CASES / "run.sp")


@pytest.mark.parametrize("name, message", [
    ("proof_loops_missing.txt", "p4_discharge_b_pm: printed 0 times"),
    ("proof_loops_truncated.txt", "p3_charge_b_20_pm: printed 0 times"),
    ("proof_loops_garbled.txt", "p2_discharge_a_pm: '12.19.21' is not a number"),
])
def test_broken_log_is_refused(design, name, message):
    with pytest.raises(ProofError, match=message):
        loops.log_rows(design, *TT_NOM, CASES / name)


def test_missing_log_is_refused(design, tmp_path):
    with pytest.raises(ProofError, match="cannot read"):
        loops.log_rows(design, *TT_NOM, tmp_path / "run.log")


def test_loop_with_no_crossing_is_a_listed_miss(design):
    rows = loops.log_rows(design, *TT_NOM, CASES / "proof_loops_no_crossing.txt")
    [row] = rows_at(rows, "pm_charge_c_2ua_deg")
    assert row.value is None and not row.met
    assert "no unity crossing" in row.case


@pytest.mark.parametrize("old, new, message", [
    ("p2_discharge_a_pm = 12.1921\n", "p2_discharge_a_pm = 12.1921\np2_discharge_a_pm = 12.1921\n",
     "p2_discharge_a_pm: printed 2 times"),
    ("p2_charge_a_20_crossings = 1\n", "p2_charge_a_20_crossings = 0\n", "p2_charge_a_20_pm printed where no"),
    ("p2_charge_a_20_crossings = 1\n", "p2_charge_a_20_crossings = 1.5\n", "not a count"),
    ("p2_tap_servo = -5.127E-05\n", "p2_tap_servo = 3055\n", "servo tap stands 3055000.0 mV"),
])
def test_inconsistent_log_is_refused(design, tmp_path, old, new, message):
    path = tmp_path / "run.log"
    path.write_text(replace_once(CLEAN_LOG.read_text(), old, new))
    with pytest.raises(ProofError, match=message):
        loops.log_rows(design, *TT_NOM, path)


def test_missing_netlist_is_refused(design, tmp_path):
    for path in design.netlists.iterdir():
        if path.suffix in (".json", ".spice") and path.name != f"{design.name}_block_b.spice":
            shutil.copy(path, tmp_path / path.name)
    copy = proof_context.load(design.spec, tmp_path / "design.json")
    with pytest.raises(ProofError, match="block_b.spice"):
        loops.deck(copy, *TT_NOM)


BLOCK = "\n".join([
    ".subckt fcoc3_block_a VDD VSS VOUT VLOW VHIGH IBN",
    "XC2 gate_n VOUT tail_c VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2",
    "XD2 load_o VOUT tail_d VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2",
    ".ends fcoc3_block_a",
    "",
])


def test_block_is_broken_at_the_gate_and_renamed():
    broken = loops.broken_block(BLOCK, "fcoc3_block_a", "XC2", "charge")
    assert "XC2 gate_n loop_in tail_c VSS" in broken
    assert "XD2 load_o VOUT tail_d VSS" in broken
    assert ".subckt fcoc3_block_a_charge " in broken and ".ends fcoc3_block_a_charge" in broken
    assert all(line in broken for line in loops.BREAK_LINES)


@pytest.mark.parametrize("text", [
    BLOCK.replace("XC2 gate_n VOUT", "XC2 gate_n VLOW"),
    BLOCK.replace(".ends", "XC2 gate_n VOUT tail_c VSS sky130_fd_pr__nfet_01v8 w=2 l=2\n.ends"),
    BLOCK.replace(".ends fcoc3_block_a", ".ends"),
])
def test_block_that_cannot_be_broken_is_refused(text):
    with pytest.raises(ProofError, match="fcoc3_block_a"):
        loops.broken_block(text, "fcoc3_block_a", "XC2", "charge")


def test_core_without_one_servo_on_the_tap_is_refused(design):
    text = design.netlist("core").read_text()
    with pytest.raises(ProofError, match="servo's tap input found 0 times"):
        loops.broken_core(text.replace(" servo high_c ", " low_a high_c "), "fcoc3_core")


def test_deck_that_dies_half_way_is_refused(design, tmp_path, monkeypatch):
    built = loops.deck
    half = proof_context.points(design.spec, *TT_NOM)[3]
    monkeypatch.setattr(loops, "deck", lambda context, process, res: quit_before(built(context, process, res), half, 1))
    with pytest.raises(ProofError, match="1 of 1 ngspice jobs failed"):
        loops.measured(design, tmp_path, [TT_NOM], workers=1)


def test_failed_analysis_is_refused(design, tmp_path, monkeypatch):
    built = loops.deck
    at = proof_context.points(design.spec, *TT_NOM)

    def broken(context, process, res):
        return quit_before(reversed_sweep(built(context, process, res), at[1]), at[2])

    monkeypatch.setattr(loops, "deck", broken)
    with pytest.raises(ProofError, match="p1_charge_a_2_crossings: printed 0 times; the deck says 'loops: ac gave"):
        loops.measured(design, tmp_path, [TT_NOM], workers=1)


def test_corner_set_gives_every_row_from_its_deck(corner_set):
    rows, log = corner_set
    assert len(rows) == ROWS_A_POINT * 6
    assert {row.deck for row in rows} == {str(log.with_name("run.sp"))}
    assert kit.check_deck(log.with_name("run.sp").read_text()) == TT_NOM


def test_each_temperature_gives_its_own_margin(corner_set, design):
    # a deck that kept its first temperature would repeat the -40 C figures
    rows, _ = corner_set
    margins = {point.temperature: rows_at(rows, "pm_discharge_a_10ua_deg", point)[0].value
               for point in proof_context.points(design.spec, *TT_NOM) if point.vdd == POINT.vdd}
    assert len(set(margins.values())) == 3


def test_known_miss_stays_in_as_a_row(corner_set):
    rows, _ = corner_set
    [row] = rows_at(rows, "pm_discharge_a_10ua_deg")
    assert not row.met
    assert 8 < row.value < 17


def standalone_deck(design, netlist, stimulus):
    low, high = loops.threshold(design, POINT, "a")
    capacitor = design.record.output_capacitor
    lines = [f"* block A alone at {POINT.label}, its loop broken", *kit.model_lines(POINT.process),
             ".option seed=1", f".temp {POINT.temperature}", f".include {netlist}",
             f"vdd vdd 0 {POINT.vdd}", f"vlow vlow 0 {low}", f"vhigh vhigh 0 {high}",
             f"ibn vdd ibn {loops.reference(design, POINT):.9g}",
             *(f"xc{unit} vout 0 sky130_fd_pr__cap_mim_m3_1 w={capacitor.w:g} l={capacitor.l:g}"
               for unit in range(capacitor.units)),
             *stimulus,
             f"xdut vdd 0 vout vlow vhigh ibn {design.name}_block_a",
             ".control", *loop_gain_lines("gain.dat"), ".endc", ".end", ""]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


def test_looped_figure_matches_a_standalone_deck(corner_set, design, tmp_path):
    _, log = corner_set
    index = proof_context.points(design.spec, *TT_NOM).index(POINT)
    text = design.netlist("block_a").read_text()
    (tmp_path / "charge.spice").write_text(break_charge_loop(text))
    (tmp_path / "discharge.spice").write_text(break_discharge_loop(text))
    nodeset = ".nodeset " + " ".join(f"v({node})={value}" for node, value in NODESET.items())
    jobs = [
        runner.Job("charge_a_20", standalone_deck(design, tmp_path / "charge.spice", ["iload vout 0 20u"]),
                   ("gain.dat",)),
        runner.Job("discharge_a", standalone_deck(design, tmp_path / "discharge.spice",
                                                  [f"iinject 0 vout {design.spec.injected:g}", nodeset]),
                   ("gain.dat",)),
    ]
    for result in runner.run(jobs, tmp_path / "runs", workers=2):
        crossover, margin = unity_crossing(*read_loop_gain(result.folder / "gain.dat", POINTS))
        looped = loops.margin(log.read_text(), f"p{index}_{result.job.name}", log)
        assert looped[0] == pytest.approx(margin, abs=MARGIN_TOLERANCE_DEG), result.job.name
        assert looped[1] == pytest.approx(crossover, rel=CROSSOVER_TOLERANCE), result.job.name


def test_charge_loops_hold_the_margin_at_20ua(corner_set):
    rows, _ = corner_set
    missed = [row.message() for row in rows if row.figure.startswith("pm_charge_") and "_20ua" in row.figure
              and not row.met]
    assert not missed


def test_block_a_settles_at_light_load(corner_set):
    rows, _ = corner_set
    assert all(row.met for row in rows if row.figure.startswith("cycle_"))


def test_servo_holds_its_margin(corner_set):
    rows, _ = corner_set
    assert all(row.met for row in rows if row.figure == "pm_servo_deg")


@pytest.mark.xfail(strict=False, reason=(
    "at tt, res nom the discharge loops keep 10.2 to 22.0 degrees, block A 12.2 at 27 C and 1.6 V"))
def test_discharge_loops_hold_the_margin(corner_set):
    rows, _ = corner_set
    assert all(row.met for row in rows if row.figure.startswith("pm_discharge_"))


@pytest.mark.xfail(strict=False, reason=(
    "2 uA lies below the sizing's I_nl of 15 uA; at tt, res nom the charge loops keep 24.5 to 31.1 degrees there"))
def test_charge_loops_hold_the_margin_at_2ua(corner_set):
    rows, _ = corner_set
    assert all(row.met for row in rows if row.figure.startswith("pm_charge_") and "_2ua" in row.figure)


@pytest.mark.xfail(strict=False, reason="the servo's closed loop peaks by 1.36 dB at tt, -40 C, res nom, 1.8 V")
def test_servo_peaking_within_1_db(corner_set):
    rows, _ = corner_set
    assert all(row.met for row in rows if row.figure == "peaking_servo_db")
