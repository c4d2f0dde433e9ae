import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

import fcoc.netlist
from fcoc import kit, spec
from fcoc.sim import figures
from fcoc.sizing import block_sizing, servo
from fcoc.sizing import ladder as ladder_sizing

from decks import run, finish, replace_once

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "servo.sp"
CONFIG = ROOT / "signoff" / "fcoc3.toml"
SPEC = ROOT / "specs" / "fcoc3.toml"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

CORNER = "tt"
TEMP = 27
VDD = 1.6
CELL = "fcoc3_servo"
AT = {"temp": [-40, 27, 85], "vdd": [1.6, 1.8]}

FAST = ("tap_error_mv", "ladder_ua", "ibn_a_na", "ibn_b_na", "ibn_c_na", "servo_tail_na", "settle_fast_us")
SLOW = ("tap_error_slow_mv", "settle_slow_ms")
DEAD = ("settle_dead_us",)
LIFTED = ("settle_lifted_us",)
LOOP = ("pm_deg", "peaking_db", "tap_step_mv")
FIGURES = FAST + SLOW + DEAD + LIFTED + LOOP
LADDER_PORTS = ("low_c", "low_b", "low_a", "servo", "high_a", "high_b", "high_c", "VSS")

# the op and the sizing part on the tables' interpolation and the diode loads' drain voltage,
# which leave about 1 %; a ladder or a copy ratio off by a factor of 2 lies far outside 5 %
CURRENT_TOLERANCE = 0.05

# the bench calls the bias dead below a tenth of the least predicted ladder current, and takes
# the op as live within 1 % of the 100 us ramp's; the deliberate bugs below move each just past
DEAD_SHARE = 0.1
DRIFT_LIMIT = 0.01
JUST = 0.001


def parse_figures(text, names=FIGURES):
    return figures.parse(text, names)


def printed(text, name):
    return len(re.findall(rf"(?m)^{name} = ", text))


def servo_rows(config):
    return {row["name"]: row for row in config["spec"] if row["name"].startswith("servo_")}


def expected_limits(report):
    """(min, max) of each servo row whose limits come from the sizing's report."""
    share = report["servo"]["share_mv"]
    bias = report["bias"]
    tolerance = bias["tolerance"]

    def widened(spread):
        return spread["least"] * (1 - tolerance), spread["greatest"] * (1 + tolerance)

    references = widened(bias["reference_na"])
    return {
        "servo_tap_error": (-share, share),
        "servo_tap_error_slow": (-share, share),
        "servo_tap_error_mc": (-share, share),
        "servo_ladder": widened(bias["ladder_ua"]),
        "servo_reference_a": references,
        "servo_reference_b": references,
        "servo_reference_c": references,
        "servo_tail": widened(bias["servo_tail_na"]),
    }


def limit_misses(rows, expected):
    found = []
    for name, (low, high) in expected.items():
        row = rows.get(name)
        if row is None:
            found.append(f"{name}: no row")
            continue
        for key, value in (("min", low), ("max", high)):
            if key not in row or not math.isclose(row[key], value, rel_tol=1e-9, abs_tol=1e-12):
                found.append(f"{name}: {key} = {row.get(key)}, the report gives {value:.6g}")
    return found


def bench_nets(bench_text, instance):
    """Nets of one instance line of the bench, by its name."""
    lines = re.findall(rf"(?m)^{instance} (.*)$", bench_text)
    if len(lines) != 1:
        raise ValueError(f"{instance}: {len(lines)} instance lines")
    return lines[0].split()[:-1]


def tap_load_misses(bench_text, tap_load_ff):
    """Taps whose bench capacitor is missing, doubled or unlike the record's gate capacitance."""
    nets = dict(zip(LADDER_PORTS, bench_nets(bench_text, "xladder")))
    found = []
    for tap in LADDER_PORTS[:-1]:
        values = re.findall(rf"(?m)^c\S* {re.escape(nets[tap])} 0 (\S+)f$", bench_text)
        if tap == "servo":
            if values:
                found.append("servo: the servo's own input loads this tap, the bench adds none")
            continue
        if len(values) != 1:
            found.append(f"{tap}: {len(values)} capacitors on {nets[tap]}")
        elif float(values[0]) != tap_load_ff[tap]:
            found.append(f"{tap}: {values[0]} fF on {nets[tap]}, the record gives {tap_load_ff[tap]} fF")
    return found


def dead_threshold(bench_text):
    lines = re.findall(r"(?m)^\.csparam ladder_dead = (\S+)n$", bench_text)
    if len(lines) != 1 or not re.fullmatch(figures.NUMBER, lines[0]):
        raise ValueError(f"ladder_dead: {lines} is not one value in nA")
    return float(lines[0]) * 1e-9


def current_misses(predicted, simulated):
    """Currents where the op of the schematic and the sizing part by more than CURRENT_TOLERANCE."""
    found = []
    for name, value in predicted.items():
        ratio = simulated[name] / value
        if abs(ratio - 1) > CURRENT_TOLERANCE:
            found.append(f"{name}: {simulated[name]:.4g} in the op, {value:.4g} predicted")
    return found


def netlists(folder, record):
    """The four cells from the record, as fcoc netlist writes them."""
    texts = [fcoc.netlist.cell_netlist(record, record.cells[name]) for name in ("servo", "bias", "startup")]
    ladder = ladder_sizing.from_json(record.ladder, record.vset)
    texts.append(fcoc.netlist.ladder_netlist(record.name, ladder, Path(record.source).name))
    path = folder / "cells.spice"
    path.write_text("\n".join(texts))
    return path


def deck(bench_text, netlist_path, vdd=VDD):
    title, body = bench_text.split("\n", 1)
    lines = [title]
    lines += kit.model_lines(CORNER)
    lines += [".option seed=1", f".temp {TEMP}", f".param vdd={vdd}", f".include {netlist_path}", body]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


def op_deck(bench_text, netlist_path, guesses):
    """The bench's circuit, its own guesses replaced by the sizing's, and an op that prints its currents."""
    circuit = bench_text.split("\n.control\n", 1)[0]
    circuit, count = re.subn(r"(?m)^\.nodeset .*\n(?:\+.*\n)*", "", circuit)
    assert count == 1
    nodeset = " ".join(f"v({net})={value}" for net, value in guesses.items())
    control = [
        f".nodeset {nodeset}",
        ".control",
        "op",
        "let ladder_ua = i(vladder) * 1e6",
        "let ibn_a_na = i(vibn_a) * 1e9",
        "let ibn_b_na = i(vibn_b) * 1e9",
        "let ibn_c_na = i(vibn_c) * 1e9",
        "let servo_tail_na = i(vtail) * 1e9",
        *(f'echo "{name} = $&{name}"' for name in ("ladder_ua", "ibn_a_na", "ibn_b_na", "ibn_c_na", "servo_tail_na")),
        ".endc",
        ".end",
        "",
    ]
    return deck(circuit + "\n" + "\n".join(control), netlist_path)


def without_startup(bench_text):
    """Deliberate test bug: the start-up is left out, so nothing pulls DRV out of the dead state.

    Its inner nodes leave the op's guesses with it, as ngspice refuses a guess on a missing node.
    """
    cut, count = re.subn(r"(?m)^xstartup .*\n", "", bench_text)
    assert count == 1
    cut, guesses = re.subn(r" v\(xstartup\.\w+\)=\S+", "", cut)
    assert guesses == 3
    return cut


def moved_dead_threshold(bench_text, current):
    """Deliberate test bug: the dead threshold is moved to current, in A."""
    moved, count = re.subn(r"(?m)^\.csparam ladder_dead = .*$", f".csparam ladder_dead = {current:.6e}", bench_text)
    assert count == 1
    return moved


def scaled_ramp_ladder(bench_text, factor):
    """Deliberate test bug: the 100 us ramp's ladder current is kept scaled by factor for the op's check."""
    return replace_once(bench_text, "let const.fast_ladder = ladder_end\n",
                        f"let const.fast_ladder = ladder_end * {factor:.9f}\n")


def cut_fast_ramp(bench_text):
    """Deliberate test bug: the 100 us ramp stops at 104 us, while its tap still moves."""
    text = replace_once(bench_text, "tran 1u 240u uic\n", "tran 1u 104u uic\n")
    text = replace_once(text, 'set stop = "240u"\n', 'set stop = "104u"\n')
    return replace_once(text, 'set hold = "216u"\n', 'set hold = "93.6u"\n')


def late_fast_finish(bench_text):
    """Deliberate test bug: the 100 us ramp's end point is looked up past the run, so its meas fails."""
    return replace_once(bench_text, 'set stop = "240u"\n', 'set stop = "250u"\n')


def step_left_off(bench_text):
    """Deliberate test bug: the supply step is left off, so VDD stays where the operating point has it."""
    return replace_once(bench_text, "    alter @vdd[pwl] = [ 0 $&vdd_end $&step_at $&vdd_end $&step_edge $&vdd_other "
                                     "$&step_back $&vdd_other $&back_edge $&vdd_end ]\n",
                        "    alter @vdd[pwl] = [ 0 $&vdd_end $&step_stop $&vdd_end ]\n")


def doubled_vset_input(bench_text):
    """Deliberate test bug: VSET's ac input is 2, so the closed loop reads 6 dB at 1 kHz."""
    return replace_once(bench_text, "    alter vset acmag = 1\n", "    alter vset acmag = 2\n")


def signed_rise(bench_text):
    """A probe, not a bug: the V_low,A tap's largest move while VDD rises, printed with its sign."""
    return replace_once(bench_text, "          let const.step_live = 1\n",
                        "          let const.step_live = 1\n"
                        "          meas tran rise_high max v(low_a) from=$&step_at to=$&step_back > /dev/null\n"
                        "          meas tran rise_low min v(low_a) from=$&step_at to=$&step_back > /dev/null\n"
                        "          let tap_rise_mv = (rise_high - step_base) * 1e3\n"
                        "          if (step_base - rise_low) gt (rise_high - step_base)\n"
                        "            let tap_rise_mv = (rise_low - step_base) * 1e3\n"
                        "          end\n"
                        "          echo \"tap_rise_mv = $&tap_rise_mv\"\n")


def flipped_loop_gain(bench_text):
    """Deliberate test bug: the loop gain is taken without its minus sign."""
    return replace_once(bench_text, "let loop_gain = -v(tap_ladder) / v(tap_servo)\n",
                        "let loop_gain = v(tap_ladder) / v(tap_servo)\n")


@pytest.fixture(scope="module")
def config():
    return tomllib.loads(CONFIG.read_text())


@pytest.fixture(scope="module")
def runs(tmp_path_factory, record, report):
    folder = tmp_path_factory.mktemp("servo")
    (folder / ".spiceinit").write_text(SPICEINIT)
    cells = netlists(folder, record)
    text = BENCH.read_text()

    # the op starts from the sizing's own operating point
    ladder = ladder_sizing.from_json(record.ladder, record.vset)
    top = max(ladder.tap_voltages("nom", TEMP).values())
    guesses = {"tap_ladder": record.vset, "tap_servo": record.vset, "top_ladder": round(top, 4),
               "top_servo": round(top, 4), "drv": report["bias"]["nominal"]["drv_v"]}
    done = finish({"bench": run(folder, "bench", deck(text, cells)),
                   "op": run(folder, "op", op_deck(text, cells, guesses))})

    # the bench's own limits are moved to just past its ladder current
    returncode, stdout, stderr = done["bench"]
    if returncode != 0 or printed(stdout, "ladder_ua") != 1:
        pytest.fail(f"the bench gave no ladder current (exit {returncode}): {stderr[-2000:]}")
    current = parse_figures(stdout, ("ladder_ua",))["ladder_ua"] * 1e-6
    bugs = {
        "no_startup": without_startup(text),
        "dead_above": moved_dead_threshold(text, current * (1 + JUST)),
        "dead_below": moved_dead_threshold(text, current * (1 - JUST)),
        "drift_inside": scaled_ramp_ladder(text, 1 / (1 + DRIFT_LIMIT - JUST)),
        "drift_outside": scaled_ramp_ladder(text, 1 / (1 + DRIFT_LIMIT + JUST)),
        "unsettled": cut_fast_ramp(text),
        "unmeasured": late_fast_finish(text),
        "flipped": flipped_loop_gain(text),
        "no_step": step_left_off(text),
        "doubled_input": doubled_vset_input(text),
        "signed": signed_rise(text),
    }
    done.update(finish({name: run(folder, name, deck(bug, cells)) for name, bug in bugs.items()}))
    return done


def test_bench_prints_every_figure_once_within_its_row(runs, config):
    returncode, stdout, stderr = runs["bench"]
    assert returncode == 0, stderr
    figures = parse_figures(stdout)
    rows = servo_rows(config)
    assert rows
    outside = []
    for name, row in rows.items():
        value = figures[row["figure"].removeprefix("servo.")]
        if value < row.get("min", -math.inf) or value > row.get("max", math.inf):
            outside.append(f"{name}: {value}")
    assert not outside, outside


def test_op_currents_match_the_sizing(runs, report):
    returncode, stdout, stderr = runs["op"]
    assert returncode == 0, stderr
    names = ("ladder_ua", "ibn_a_na", "ibn_b_na", "ibn_c_na", "servo_tail_na")
    simulated = parse_figures(stdout, names)
    nominal = report["bias"]["nominal"]
    predicted = {"ladder_ua": nominal["ladder_ua"], "servo_tail_na": nominal["servo_tail_na"]}
    for name in ("ibn_a_na", "ibn_b_na", "ibn_c_na"):
        predicted[name] = nominal["reference_na"]
    assert not current_misses(predicted, simulated), current_misses(predicted, simulated)


@pytest.mark.parametrize("predicted, simulated", [(1.0, 1.049), (1.0, 0.951), (1.047, 1.0), (0.955, 1.0)])
def test_currents_just_inside_agree(predicted, simulated):
    assert not current_misses({"ladder_ua": predicted}, {"ladder_ua": simulated})


@pytest.mark.parametrize("predicted, simulated", [(1.0, 1.051), (1.0, 0.949), (1.053, 1.0), (0.952, 1.0)])
def test_currents_just_outside_disagree(predicted, simulated):
    assert len(current_misses({"ladder_ua": predicted}, {"ladder_ua": simulated})) == 1


def servo_model(swept_tables, record):
    """The sizing's linearised servo, bias and ladder at tt, 27 C, res nom and 1.6 V, as (parts, build, side).

    The bench runs the schematic here, so the model leaves out the sizing's estimate of DRV's wiring.
    """
    product = spec.load(SPEC)
    nfets, pfets, _ = block_sizing.load_tables(swept_tables)
    nfet = next(made for made in nfets if (made.meta["corner"], made.meta["temperature"]) == (CORNER, TEMP))
    pfet = next(made for made in pfets if (made.meta["corner"], made.meta["temperature"]) == (CORNER, TEMP))
    ladder = ladder_sizing.from_json(record.ladder, record.vset)
    devices = record.cells["servo"].devices
    sizes = {"input_nf": devices["input"].nf, "load_nf": devices["load"].nf, "driver_nf": devices["driver"].nf,
             "copy_nf": record.cells["bias"].devices["copy"].nf, "bias_nf": devices["cascode_bias"].nf,
             "tail_nf": devices["tail"].nf}
    loads = {tap: value * 1e-15 for tap, value in record.ladder["tap_load_ff"].items()}
    cascode = devices["cascode"].nf
    point = servo.operating_point(nfet, pfet, ladder, product, sizes, "nom", VDD, cascode)
    sizes["feedforward_nf"] = devices["feedforward"].nf
    parts = servo.devices(nfet, pfet, sizes, point, VDD, cascode, len(record.blocks) + 1, wiring=0.0)

    def build(changed, broken):
        return servo.network(changed, ladder, "nom", TEMP, loads, broken)

    return parts, build, record.cells["servo"].capacitors["compensation"].w


def scaled(parts, keys, factor, inputs_only=False):
    rows, capacitors = parts
    changed = []
    for nets, part in rows:
        if not inputs_only or nets[1] in ("TAP_IN", "VSET"):
            part = {**part, **{key: part[key] * factor for key in keys}}
        changed.append((nets, part))
    return changed, capacitors


def model_margins(swept_tables, record):
    """The sizing's servo margin, with its compensation capacitor halved and doubled and its input gm halved.

    Doubling the input gm moves the margin by less than half a degree, so it is no variant here.
    """
    parts, build, side = servo_model(swept_tables, record)
    margins = {"nominal": servo.margin(build(parts, True), side)[1]}
    for factor, label in ((0.5, "half"), (2.0, "double")):
        grown = math.sqrt(factor) * (side + servo.MIM_GROWTH) - servo.MIM_GROWTH
        margins[f"compensation {label}"] = servo.margin(build(parts, True), grown)[1]
    margins["gm half"] = servo.margin(build(scaled(parts, ("gm",), 0.5, True), True), side)[1]
    return margins


def model_steps(swept_tables, record):
    """The sizing's signed tap step in mV, with the mirror's feedforward capacitor doubled, and with its
    sense swapped.

    On the schematic DRV has little capacitance to nets that stay still, so the feedforward capacitor
    sets the step there. Doubling every junction moves the model by 0.7 mV, less than the model's own
    error, so it is no variant here.
    """
    parts, build, side = servo_model(swept_tables, record)
    nominal = servo.tap_step(build(parts, False), side, "low_a") * 1e3
    rows, capacitors = parts
    doubled = [(nets, {**part, "cgs": part["cgs"] * 2, "cgd": part["cgd"] * 2} if nets[:2] == ("VSS", "mirror")
                else part) for nets, part in rows]
    assert len([nets for nets, _ in rows if nets[:2] == ("VSS", "mirror")]) == 1
    feedforward = servo.tap_step(build((doubled, capacitors), False), side, "low_a") * 1e3
    return {"nominal": nominal, "feedforward double": feedforward, "sense swapped": -nominal}


def margin_tolerance(margins):
    """Half the least change that any variant makes.

    A model within it of the bench leaves every such variant farther from the bench than itself.
    """
    return min(abs(value - margins["nominal"]) for name, value in margins.items() if name != "nominal") / 2


@pytest.fixture(scope="module")
def margins(runs, swept_tables, record):
    returncode, stdout, stderr = runs["bench"]
    assert returncode == 0, stderr
    bench = parse_figures(stdout, ("pm_deg",))["pm_deg"]
    found = model_margins(swept_tables, record)
    tolerance = margin_tolerance(found)
    print(f"\nservo margin, tt 27 C 1.6 V: ac run {bench:.2f} deg, tolerance {tolerance:.2f} deg")
    for name, value in found.items():
        print(f"  model {name}: {value:.2f} deg")
    return bench, found, tolerance


@pytest.fixture(scope="module")
def steps(runs, swept_tables, record):
    returncode, stdout, stderr = runs["signed"]
    assert returncode == 0, stderr
    bench = parse_figures(stdout, ("tap_rise_mv",))["tap_rise_mv"]
    found = model_steps(swept_tables, record)
    tolerance = margin_tolerance(found)
    print(f"\nV_low,A tap step, tt 27 C 1.6 V: bench {bench:.3f} mV, tolerance {tolerance:.3f} mV")
    for name, value in found.items():
        print(f"  model {name}: {value:.3f} mV")
    return bench, found, tolerance


def test_model_margin_matches_the_ac_run(margins):
    bench, found, tolerance = margins
    assert abs(found["nominal"] - bench) <= tolerance


def test_halved_or_doubled_loop_lies_outside_the_tolerance(margins):
    bench, found, tolerance = margins
    for name, value in found.items():
        if name != "nominal":
            assert abs(value - bench) > tolerance, name


def test_model_tap_step_matches_the_bench(steps):
    bench, found, tolerance = steps
    assert abs(found["nominal"] - bench) <= tolerance


def test_doubled_feedforward_or_swapped_sense_lie_outside_the_tolerance(steps):
    bench, found, tolerance = steps
    for name, value in found.items():
        if name != "nominal":
            assert abs(value - bench) > tolerance, name


def test_signed_rise_agrees_with_the_printed_step(runs):
    returncode, stdout, stderr = runs["signed"]
    assert returncode == 0, stderr
    both = parse_figures(stdout, ("tap_rise_mv", "tap_step_mv"))
    assert 0 < abs(both["tap_rise_mv"]) <= both["tap_step_mv"]


def test_margin_tolerance_is_half_the_least_change():
    margins = {"nominal": 60.0, "compensation half": 49.0, "compensation double": 72.0, "gm half": 75.0,
               "gm double": 44.0}
    assert margin_tolerance(margins) == pytest.approx(5.5)
    steps = {"nominal": 5.0, "feedforward double": 5.8, "sense swapped": -5.0}
    assert margin_tolerance(steps) == pytest.approx(0.4)


def test_closed_loop_that_does_not_follow_prints_no_peaking(runs):
    returncode, stdout, stderr = runs["doubled_input"]
    assert returncode == 0, stderr
    assert printed(stdout, "peaking_db") == 0
    assert "not a follower of VSET, no peaking_db" in stdout
    parse_figures(stdout, FAST + SLOW + DEAD + LIFTED + ("pm_deg", "tap_step_mv"))


def test_step_left_off_prints_no_tap_step(runs):
    returncode, stdout, stderr = runs["no_step"]
    assert returncode == 0, stderr
    assert printed(stdout, "tap_step_mv") == 0
    assert "servo: VDD stands" in stdout and "off the other end of its range after the step, no tap_step_mv" in stdout
    parse_figures(stdout, FAST + SLOW + DEAD + LIFTED + ("pm_deg", "peaking_db"))


def test_starts_without_startup_print_no_settle_time(runs):
    """DRV's capacitance to VDD carries DRV up with a ramp from zero, so the 100 us ramp needs the start-up too."""
    returncode, stdout, stderr = runs["no_startup"]
    assert returncode == 0, stderr
    for name in FAST + DEAD + LOOP:
        assert printed(stdout, name) == 0, name
    assert "servo: the dead-state start ends with the bias dead" in stdout
    assert "servo: the 100 us ramp ends with the bias dead" in stdout
    parse_figures(stdout, SLOW + LIFTED)


def test_ladder_just_below_the_dead_threshold_prints_nothing(runs):
    returncode, stdout, stderr = runs["dead_above"]
    assert returncode == 0, stderr
    for name in FIGURES:
        assert printed(stdout, name) == 0, name
    for what in ("the 100 us ramp", "the 100 ms ramp", "the dead-state start", "the lifted start"):
        assert f"servo: {what} ends with the bias dead" in stdout
    assert "no live end of the 100 us ramp" in stdout


def test_ladder_just_above_the_dead_threshold_prints_everything(runs):
    returncode, stdout, stderr = runs["dead_below"]
    assert returncode == 0, stderr
    parse_figures(stdout)


def test_op_just_inside_the_ramp_current_prints_the_margin(runs):
    returncode, stdout, stderr = runs["drift_inside"]
    assert returncode == 0, stderr
    parse_figures(stdout)


def test_op_just_outside_the_ramp_current_prints_no_margin(runs):
    returncode, stdout, stderr = runs["drift_outside"]
    assert returncode == 0, stderr
    assert printed(stdout, "pm_deg") == 0
    assert "servo: the operating point's ladder current" in stdout
    parse_figures(stdout, FAST + SLOW + DEAD + LIFTED)


def test_unsettled_ramp_prints_none_of_its_figures(runs):
    returncode, stdout, stderr = runs["unsettled"]
    assert returncode == 0, stderr
    for name in FAST + LOOP:
        assert printed(stdout, name) == 0, name
    assert re.search(r"(?m)^servo: the tap moves \S+ mV over the last tenth of the 100 us ramp, no figure", stdout)
    parse_figures(stdout, SLOW + DEAD + LIFTED)


def test_failed_measure_prints_none_of_its_figures(runs):
    returncode, stdout, stderr = runs["unmeasured"]
    assert returncode == 0, stderr
    for name in FAST + LOOP:
        assert printed(stdout, name) == 0, name
    assert "servo: a measure of the 100 us ramp failed" in stdout
    parse_figures(stdout, SLOW + DEAD + LIFTED)


def test_positive_feedback_prints_no_margin(runs):
    returncode, stdout, stderr = runs["flipped"]
    assert returncode == 0, stderr
    assert printed(stdout, "pm_deg") == 0
    assert "not a negative feedback, no pm_deg" in stdout
    parse_figures(stdout, FAST + SLOW + DEAD + LIFTED + ("peaking_db", "tap_step_mv"))


def test_bench_capacitors_are_the_records_tap_loads(record_data):
    text = BENCH.read_text()
    assert not tap_load_misses(text, record_data["ladder"]["tap_load_ff"])


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("cload_low_b low_b 0 36.08f", "cload_low_b low_b 0 36.09f"),
    lambda text: re.sub(r"(?m)^cload_high_a .*\n", "", text),
    lambda text: text + "cextra high_b 0 1f\n",
    lambda text: text + "cservo tap_ladder 0 78.07f\n",
])
def test_damaged_bench_capacitors_are_caught(record_data, damage):
    loads = record_data["ladder"]["tap_load_ff"]
    assert len(tap_load_misses(damage(BENCH.read_text()), loads)) == 1


def test_dead_threshold_is_a_share_of_the_least_ladder_current(report):
    least = report["bias"]["ladder_ua"]["least"] * 1e-6
    assert dead_threshold(BENCH.read_text()) == pytest.approx(DEAD_SHARE * least, rel=1e-9)


@pytest.mark.parametrize("text", ["", ".csparam ladder_dead = 18.4\n", ".csparam ladder_dead = 18.4n\n" * 2])
def test_garbled_dead_threshold_fails(text):
    with pytest.raises(ValueError):
        dead_threshold(text)


def test_rows_hold_the_reports_limits(config, report):
    rows = servo_rows(config)
    assert not limit_misses(rows, expected_limits(report)), limit_misses(rows, expected_limits(report))


def test_rows_are_written_for_the_servo_bench(config):
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["servo"]["deck"] == "benches/servo.sp"
    assert benches["servo"]["cell"] == CELL
    rows = servo_rows(config)
    assert {row["figure"] for row in rows.values()} == {f"servo.{name}" for name in FIGURES}
    for name, row in rows.items():
        assert row["cell"] == CELL, name
        assert row["about"], name
        if name.endswith("_mc"):
            assert row["samples"] == 30 and row["stretch"] is True and row["at"] == {"temp": 27, "vdd": 1.6}
        else:
            assert row["at"] == AT, name
    assert rows["servo_phase_margin"]["min"] == 45 and "max" not in rows["servo_phase_margin"]
    for name in ("servo_start_fast", "servo_start_slow", "servo_start_dead", "servo_start_lifted"):
        assert "min" not in rows[name] and rows[name]["max"] > 0


def test_limits_just_off_the_report_are_caught(config, report):
    expected = expected_limits(report)
    for name in ("servo_ladder", "servo_tail"):
        for key in ("min", "max"):
            for factor in (1 - 1e-6, 1 + 1e-6):
                rows = servo_rows(config)
                rows[name] = dict(rows[name], **{key: rows[name][key] * factor})
                assert len(limit_misses(rows, expected)) == 1, (name, key, factor)


def test_missing_row_or_report_key_is_caught(config, report):
    rows = servo_rows(config)
    del rows["servo_reference_b"]
    assert limit_misses(rows, expected_limits(report)) == ["servo_reference_b: no row"]
    with pytest.raises(KeyError):
        expected_limits({"servo": report["servo"]})


GOOD = "\n".join(f"{name} = 1.5" for name in FIGURES)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("ladder_ua = 1.5\n", ""),
    lambda text: text + "\npm_deg = 1.5",
    lambda text: text.replace("settle_dead_us = 1.5", "settle_dead_us = "),
    lambda text: text.replace("ibn_b_na = 1.5", "ibn_b_na = nan"),
    lambda text: text.replace("settle_slow_ms = 1.5", "settle_slow_ms = 1.5 ms"),
    lambda text: text.replace("tap_error_mv = 1.5", "tap_error_mv = 1.5e"),
    lambda text: text.replace("ladder_ua = 1.5", "ladder_ua = 1e999"),
])
def test_missing_or_garbled_figure_fails(damage):
    assert parse_figures(GOOD)["pm_deg"] == 1.5
    with pytest.raises(ValueError):
        parse_figures(damage(GOOD))
