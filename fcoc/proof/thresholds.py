import math

from .. import kit
from ..sim import figures, runner
from ..sizing import ladder as ladder_sizing
from .context import ProofError, Row, corner_sets, points

# VOUT is forced from 0.85 V to 1.15 V over 3 ms once the supply is up, so it passes every threshold at
# 0.1 mV/us; the supply current is read where the ramp passes VSET, inside block A's dead band
RAMP_START_US = 300.0
RAMP_US = 3000.0
RAMP_LOW = 0.85
RAMP_HIGH = 1.15
WINDOW_US = 20.0
STEP_US = 2.0

THRESHOLD_TOLERANCE = 0.020
QUIESCENT_TOLERANCE = 0.25

SEEDS = tuple(range(1, 31))
SEED_POINT = ("tt", "nom", 27, 1.6)

ENDS = ("low", "high")
OUTPUTS = {"low": "gate_n", "high": "gate_p"}


def names(blocks):
    return [f"{end}_{block}" for block in blocks for end in ENDS] + ["iq_ua"]


def sequence(blocks):
    """Sections in their order on the VOUT axis, blocks given from the innermost outwards."""
    return [f"low_{block}" for block in reversed(blocks)] + [f"high_{block}" for block in blocks]


def _rest_us(vset):
    return RAMP_START_US + RAMP_US * (vset - RAMP_LOW) / (RAMP_HIGH - RAMP_LOW)


def _stimulus(context):
    stop = RAMP_START_US + RAMP_US
    return [f"vdd vdd 0 pwl(0 0 100u {{supply}})", f"vset vset 0 {context.record.vset}",
            f"vout vout 0 pwl(0 0 100u {RAMP_LOW} {RAMP_START_US}u {RAMP_LOW} {stop}u {RAMP_HIGH})",
            f"xdut vdd 0 vset vout {context.name}",
            ".option method=gear reltol=1e-4"]


def _measures(prefix, blocks, vdd, vset):
    """One point's crossings and supply current, each echoed under the point's prefix."""
    stop = RAMP_START_US + RAMP_US
    rest = _rest_us(vset)
    lines = [f"tran {STEP_US:g}u {stop:g}u uic"]

    # each comparator output falls through VDD/2 as VOUT rises through its threshold
    for block in blocks:
        for end in ENDS:
            name = f"{prefix}_{end}_{block}"
            node = f"xdut.xcore.xblock_{block}.{OUTPUTS[end]}"
            lines += [f"meas tran {name} find v(vout) when v({node})={vdd / 2:g} fall=last > /dev/null",
                      f"echo \"{name} = $&{name}\""]
    name = f"{prefix}_iq_ua"
    lines += [f"meas tran {prefix}_supply avg i(vdd) from={rest - WINDOW_US / 2:g}u to={rest + WINDOW_US / 2:g}u"
              " > /dev/null",
              f"let {name} = -{prefix}_supply * 1e6", f"echo \"{name} = $&{name}\"", "destroy all"]
    return lines


def corner_deck(context, process, res, chosen):
    """One process and resistor corner, looping over its temperatures and supplies."""
    blocks = list(context.record.blocks)
    lines = [f"{context.name} proof thresholds at {process}, res {res}", *kit.model_lines(process, res),
             *context.regulator_includes(), f".param supply={chosen[0].vdd}", *_stimulus(context), ".control"]
    for index, point in enumerate(chosen):
        lines += [f"* {point.label}", f"alterparam supply={point.vdd}", "reset", f"option temp={point.temperature}"]
        lines += _measures(f"p{index}", blocks, point.vdd, context.record.vset)
    lines += [".endc", ".end", ""]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


def seed_deck(context, seeds=SEEDS):
    """Mismatch samples at tt, 27 C, 1.6 V, a fresh draw for each seed."""
    process, res, temperature, vdd = SEED_POINT
    blocks = list(context.record.blocks)
    lines = [f"{context.name} proof thresholds over mismatch at {process}, {temperature} C, {vdd} V",
             *kit.model_lines(process, res, mismatch=True), *context.regulator_includes(),
             f".param supply={vdd}", f".temp {temperature}", *_stimulus(context), ".control"]
    for seed in seeds:
        lines += [f"* seed {seed}", f"setseed {seed}", "mc_source"]
        lines += _measures(f"s{seed}", blocks, vdd, context.record.vset)
    lines += [".endc", ".end", ""]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


def read(log, prefixes, blocks, job):
    """Every figure of every point, each exactly once and a number; all that is not fails at once."""
    found, problems = {}, []
    for prefix in prefixes:
        values = {}
        for name in names(blocks):
            try:
                values[name] = figures.parse(log, [f"{prefix}_{name}"])[f"{prefix}_{name}"]
            except ValueError as error:
                problems.append(str(error))
        found[prefix] = values
    if problems:
        shown = "; ".join(problems[:6]) + (f"; and {len(problems) - 6} more" if len(problems) > 6 else "")
        raise ProofError(f"thresholds: {job} printed no usable figure for {shown}")
    return found


def predicted(report, process, temperature, res, vdd):
    rows = [row for row in report.get("thresholds", ())
            if (row.get("corner"), row.get("temperature"), row.get("res"), row.get("vdd"))
            == (process, temperature, res, vdd)]
    values = {}
    for row in rows:
        try:
            values[f"low_{row['block']}"] = float(row["vlow"])
            values[f"high_{row['block']}"] = float(row["vhigh"])
        except (KeyError, TypeError, ValueError):
            raise ProofError(f"thresholds: report row {row} has no block, vlow or vhigh") from None
    if not values:
        raise ProofError(f"thresholds: report has no prediction at {process}, {temperature} C, res {res}, {vdd} V")
    return values


def predicted_quiescent(report, res, temperature):
    try:
        rows = [row for row in report["quiescent"]["rows"] if (row["res"], row["temperature"]) == (res, temperature)]
    except (KeyError, TypeError):
        raise ProofError("quiescent: report has no quiescent rows") from None
    if len(rows) != 1:
        raise ProofError(f"quiescent: report has {len(rows)} predictions at res {res}, {temperature} C")
    return float(rows[0]["iq_ua"])


def least_dead_band(report):
    try:
        return float(report["dead_band"]["least_v"]), report["dead_band"]["block"]
    except (KeyError, TypeError, ValueError):
        raise ProofError("thresholds: report states no least dead band") from None


def threshold_row(case, name, measured, prediction, deck):
    error = measured - prediction
    return Row(case, f"threshold {name}", measured,
               f"{prediction:.4f} V +- {THRESHOLD_TOLERANCE * 1e3:g} mV, error {error * 1e3:+.1f} mV",
               abs(error) <= THRESHOLD_TOLERANCE, deck, error)


def quiescent_row(case, measured, prediction, deck):
    share = measured / prediction - 1
    return Row(case, "quiescent current iq_ua", measured,
               f"{prediction:.3f} uA +- {QUIESCENT_TOLERANCE:.0%}, error {share:+.1%}",
               abs(share) <= QUIESCENT_TOLERANCE, deck, share)


def order_rows(case, found, blocks, least, dead_block, deck):
    """Each neighbouring pair of sections in order, and the stated least dead band of the inner block."""
    rows = []
    ordered = sequence(blocks)
    for first, second in zip(ordered, ordered[1:]):
        gap = found[second] - found[first]
        rows.append(Row(case, f"threshold order {first} < {second}", gap,
                        f"{second} above {first}", gap > 0, deck))
    band = found[f"high_{dead_block}"] - found[f"low_{dead_block}"]
    rows.append(Row(case, f"threshold dead band {dead_block}", band, f"at least {least * 1e3:g} mV", band >= least, deck))
    return rows


def quantisation(ladder):
    """Largest change of each tap's voltage that snapping the bar lengths to the grid can make."""
    total = sum(section.resistance() for section in ladder.sections)
    servo = ladder.taps.index("servo")
    below = sum(section.resistance() for section in ladder.sections[:servo + 1])
    steps = [section.bars * ladder_sizing.SHEET * kit.GRID / 2 / ladder_sizing.effective_width(kit.LADDER_WIDTH)
             for section in ladder.sections]
    return ladder.vset * sum(steps) * (1 + total / below) / below


def tap_rows(context):
    """The sizing's tap under each block's ends against the specification's ratio of VSET."""
    spec, ladder = context.spec, context.ladder
    taps = ladder.tap_voltages()
    tolerance = quantisation(ladder)
    wiring = context.record.ladder.get("wiring") or {}
    rows = []
    for index, block in enumerate(context.record.blocks):
        for end, ratios in (("low", spec.low), ("high", spec.high)):
            try:
                tap = wiring[block][f"v{end}"]
                voltage = taps[tap]
            except (KeyError, TypeError):
                raise ProofError(f"thresholds: the sizing wires no tap to {end}_{block}") from None
            target = ratios[index] * spec.vset
            rows.append(Row("ladder, res nom", f"threshold tap {end}_{block} ({tap})", voltage,
                            f"{target:.4f} V +- {tolerance * 1e6:.1f} uV (ladder quantisation)",
                            abs(voltage - target) <= tolerance, str(context.design_path), voltage - target))
    return rows


def jobs(context):
    """The corner decks and the mismatch deck, each with the points it prints."""
    spec = context.spec
    plan = []
    for process, res in corner_sets(spec):
        chosen = points(spec, process, res)
        plan.append((f"thresholds_{process}_{res}", corner_deck(context, process, res, chosen),
                     [(f"p{index}", point.label, point) for index, point in enumerate(chosen)]))
    process, res, temperature, vdd = SEED_POINT
    plan.append(("thresholds_seeds", seed_deck(context),
                 [(f"s{seed}", f"seed {seed} at {process}, {temperature} C, {vdd} V", None) for seed in SEEDS]))
    return plan


def judge(context, found, case, point, deck):
    """Threshold, order and quiescent rows of one point; point None is a mismatch sample at SEED_POINT."""
    blocks = list(context.record.blocks)
    if point is None:
        process, res, temperature, vdd = SEED_POINT
    else:
        process, res, temperature, vdd = point.process, point.res, point.temperature, point.vdd
    expected = predicted(context.report, process, temperature, res, vdd)
    least, dead_block = least_dead_band(context.report)
    rows = []
    for name in sequence(blocks):
        if name not in expected:
            raise ProofError(f"thresholds: report has no prediction of {name} at {case}")
        rows.append(threshold_row(case, name, found[name], expected[name], deck))
    rows += order_rows(case, found, blocks, least, dead_block, deck)
    quiescent = quiescent_row(case, found["iq_ua"], predicted_quiescent(context.report, res, temperature), deck)
    return rows, [quiescent]


def execute(context, plan, root, workers=None):
    """Runs the planned decks and judges every point that each prints."""
    try:
        results = runner.run([runner.Job(name, text) for name, text, _ in plan], root, workers)
    except runner.SimulationError as error:
        raise ProofError(f"thresholds: {error}") from None
    threshold_rows, quiescent_rows = [], []
    blocks = list(context.record.blocks)
    for (name, _, cases), result in zip(plan, results):
        deck = str(result.folder / "run.sp")
        found = read(result.log, [prefix for prefix, _, _ in cases], blocks, name)
        for prefix, case, point in cases:
            rows, currents = judge(context, found[prefix], case, point, deck)
            threshold_rows += rows
            quiescent_rows += currents
    return threshold_rows, quiescent_rows


def run(context, root, workers=None):
    """Threshold rows (taps, crossings, order, dead band) and quiescent rows."""
    taps = tap_rows(context)
    threshold_rows, quiescent_rows = execute(context, jobs(context), root, workers)
    return taps + threshold_rows, quiescent_rows


def worst(rows):
    """The row furthest from its prediction."""
    if not rows:
        raise ProofError("no rows to pick a worst from")
    unjudged = [row for row in rows if row.error is None or not math.isfinite(row.error)]
    if unjudged:
        raise ProofError(f"{unjudged[0].figure} at {unjudged[0].case} carries no error")
    return max(rows, key=lambda row: abs(row.error))
