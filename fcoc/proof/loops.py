import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..sim import figures, runner
from .context import ProofError, Row, corner_sets, points

LOADS_UA = (2, 20)
SETTLE_LOADS_NA = (0, 200)

# the servo's closed loop peaks with the damping of block A's charge loop, whose comparator sits on
# the taps: 0.37 dB with no load, 1.89 dB at 2 uA and 0.12 dB at 20 uA at tt, -40 C, res low, 1.8 V,
# so the regulator carries the lightest steady load of the charge rows
SERVO_LOAD_UA = 2

# 601 points from 1 kHz to 1 GHz; the margin arithmetic in the deck indexes them by count
SWEEP = "dec 100 1k 1g"
SWEEP_POINTS = 601

# block A starts at 20 uA, its load falls to the settle load over 1 us at 20 us, and the cycle is
# read over the last 100 us. the time step is bounded at 0.5 us, 640 steps at the least
START_NA = 20000
STEP_AT_US = 20
STEP_US = 1
SETTLE_FROM_US = 220
SETTLE_TO_US = 320
SETTLE_STEP_US = 0.5
SETTLED_MV = 1.0

# the servo's tap must follow VSET at 1 kHz, and an op whose tap stands further from VSET than
# five times the servo's 10 mV share has found a false or a dead state
FOLLOW_DB = 0.1
TAP_FAR_V = 0.05
PEAKING_DB = 1.0

# a margin that no crossing can give, so that the least over the crossings ignores the rest
NO_CROSSING = 1e9

BREAK_LINES = (
    "Lbreak loop_in VOUT 1e9",
    "Cbreak loop_in loop_drive 1",
    "Vbreak loop_drive VSS dc 0 ac 1",
)


@dataclass(frozen=True)
class Loop:
    block: str
    kind: str
    load_ua: float

    @property
    def name(self):
        if self.kind == "charge":
            return f"charge_{self.block}_{self.load_ua:g}"
        return f"discharge_{self.block}"

    @property
    def figure(self):
        return f"pm_{self.kind}_{self.block}_{self.load_ua:g}ua_deg"

    @property
    def load(self):
        return f"{self.load_ua:g} uA load" if self.kind == "charge" else f"{self.load_ua:g} uA sunk"


def loops(context):
    found = []
    for block in context.record.blocks:
        found += [Loop(block, "charge", load) for load in LOADS_UA]
        found.append(Loop(block, "discharge", context.spec.injected * 1e6))
    return found


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ProofError(f"cannot read {path} ({error.strerror})") from None


def broken_block(text, cell, device, suffix):
    """The block renamed to cell_suffix, the gate of device taken off VOUT onto the loop break."""
    broken, count = re.subn(rf"(?m)^({device} \S+ )VOUT( .*)$", r"\1loop_in\2\n" + "\n".join(BREAK_LINES), text)
    if count != 1:
        raise ProofError(f"{cell}: {device} with VOUT on its gate found {count} times")
    renamed, count = re.subn(rf"(?m)^(\.subckt|\.ends) {cell}(?=\s|$)", rf"\1 {cell}_{suffix}", broken)
    if count != 2:
        raise ProofError(f"{cell}: its .subckt and .ends lines not found")
    return renamed


def broken_core(text, cell):
    """The core with the servo's tap input on a net of its own, vbreak and ibreak at the break."""
    lines = r"\1servo_in\2\nvbreak servo_in servo dc 0 ac 1\nibreak VSS servo dc 0 ac 0"
    broken, count = re.subn(r"(?m)^(xservo \S+ \S+ \S+ )servo( .*)$", lines, text)
    if count != 1:
        raise ProofError(f"{cell}: the servo's tap input found {count} times")
    return broken


def threshold(context, point, block):
    """Predicted V_low and V_high of one block at one point."""
    rows = [row for row in context.report.get("thresholds", [])
            if (row["corner"], row["temperature"], row["res"], row["vdd"], row["block"])
            == (point.process, point.temperature, point.res, point.vdd, block)]
    if len(rows) != 1:
        raise ProofError(f"report.json holds {len(rows)} thresholds of block {block} at {point.label}")
    return rows[0]["vlow"], rows[0]["vhigh"]


def reference(context, point):
    """The blocks' reference, a copy of the ladder current at the ratio of the bias copy to Mdrv."""
    try:
        copy = context.data["bias"]["devices"]["copy"]["nf"]
        driver = context.data["servo"]["devices"]["driver"]["nf"]
    except (KeyError, TypeError) as error:
        raise ProofError(f"design.json lacks the bias copy or the servo driver ({error})") from None
    return context.ladder.ladder_current(point.res, point.temperature) * copy / driver


def report_value(context, *keys):
    found = context.report
    try:
        for key in keys:
            found = found[key]
        return float(found)
    except (KeyError, TypeError, ValueError) as error:
        raise ProofError(f"report.json lacks {'.'.join(keys)} ({error})") from None


def point_values(context, point):
    values = {"loop_supply": point.vdd, "loop_reference": reference(context, point)}
    for block in context.record.blocks:
        values[f"loop_low_{block}"], values[f"loop_high_{block}"] = threshold(context, point, block)
    return values


def capacitor_lines(context, node, tag):
    capacitor = context.record.output_capacitor
    return [f"xcout_{tag}_{unit} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={capacitor.w:g} l={capacitor.l:g}"
            for unit in range(capacitor.units)]


def regulator_guesses(context, point):
    """Every net of the ladder, the servo's driver and inner nodes and the start-up, from the sizing.

    The kit's xhigh_po bars have false solutions far outside the rails, so each bar node is guessed
    at its share of its section as well as each tap.
    """
    def nominal(key):
        return report_value(context, "bias", "nominal", key)

    taps = context.ladder.tap_voltages(point.res, point.temperature)
    guesses = {f"xregulator.xcore.{tap}": voltage for tap, voltage in taps.items()}
    bottom = 0.0
    for section in context.ladder.sections:
        top = taps[section.top]
        for bar in range(section.bars - 1):
            node = f"xregulator.xcore.xladder.{section.top}_{bar}"
            guesses[node] = bottom + (top - bottom) * (bar + 1) / section.bars
        bottom = top
    guesses.update({
        "xregulator.xcore.drv": nominal("drv_v"),
        "xregulator.xcore.xservo.x1": nominal("x_v"),
        "xregulator.xcore.xservo.x2": nominal("x_v"),
        "xregulator.xcore.xservo.vcn": nominal("vcn_v"),
        "xregulator.xcore.xservo.tail": nominal("tail_v"),
        "xregulator.xcore.xservo.diode": nominal("mirror_v"),
        "xregulator.xcore.xstartup.sense": point.vdd,
        "xregulator.xcore.xstartup.mid": point.vdd,
        "xregulator.xcore.xstartup.su": 0.0,
        "vout_regulator": taps["low_a"] - report_value(context, "margins", "regulation_error_v"),
    })
    return [f"v({net})={voltage:.4f}" for net, voltage in guesses.items()]


def deck(context, process, res):
    """One corner set's run: every loop of every block, block A settling and the servo, at each point."""
    name = context.name
    at = points(context.spec, process, res)
    first = at[0]

    # broken copies of the blocks and the core, the rest of the regulator as written
    circuit = []
    for block in context.record.blocks:
        cell = f"{name}_block_{block}"
        text = read(context.netlist(f"block_{block}"))
        circuit += [broken_block(text, cell, "XC2", "charge"), broken_block(text, cell, "XD2", "discharge")]
    core = context.netlist("core")
    includes = [line for line in context.regulator_includes() if line != f".include {core}"]
    circuit.append(broken_core(read(core), f"{name}_core"))

    # with gmin stepping the op found the ladder's false solution, the servo tap thousands of volts
    # out, at 27 C in five of the seven corner sets, so an op that does not converge directly falls
    # back on source stepping
    lines = [f"{name} loops at {process}, res {res}: each block's loops broken, block A settling, the servo"
             " broken at its tap",
             *kit.model_lines(process, res), *includes, *circuit,
             ".option seed=1 method=gear noinit gminsteps=0",
             f".temp {first.temperature}"]

    # stimuli, set at each point by alterparam
    lines.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in point_values(context, first).items()))
    lines += ["vdd vdd 0 {loop_supply}", f"vset vset 0 dc {context.record.vset:g} ac 0"]
    for block in context.record.blocks:
        lines += [f"vlow_{block} vlow_{block} 0 {{loop_low_{block}}}",
                  f"vhigh_{block} vhigh_{block} 0 {{loop_high_{block}}}"]

    # each loop on a block of its own with its output capacitor and load
    error = report_value(context, "margins", "regulation_error_v")
    nodeset = []
    for loop in loops(context):
        node = f"vout_{loop.name}"
        lines += [f"x{loop.name} vdd 0 {node} vlow_{loop.block} vhigh_{loop.block} ibn_{loop.name}"
                  f" {name}_block_{loop.block}_{loop.kind}",
                  f"ibn_{loop.name} vdd ibn_{loop.name} {{loop_reference}}",
                  *capacitor_lines(context, node, loop.name)]
        if loop.kind == "charge":
            lines.append(f"iload_{loop.name} {node} 0 {loop.load_ua:g}u")
            nodeset.append(f"v({node})={{loop_low_{loop.block} - {error:g}}}")
        else:
            lines.append(f"iinject_{loop.name} 0 {node} {loop.load_ua:g}u")
            nodeset += [f"v({node})={{loop_high_{loop.block} + 0.002}}", f"v(x{loop.name}.gate_p)=0.37"]

    # block A closed, its load falling from 20 uA to each settle load
    for load in SETTLE_LOADS_NA:
        node = f"vout_settle_{load}"
        lines += [f"xsettle_{load} vdd 0 {node} vlow_a vhigh_a ibn_settle_{load} {name}_block_a",
                  f"ibn_settle_{load} vdd ibn_settle_{load} {{loop_reference}}",
                  f"iload_settle_{load} {node} 0 pwl(0 {START_NA}n {STEP_AT_US}u {START_NA}n"
                  f" {STEP_AT_US + STEP_US}u {load}n)",
                  *capacitor_lines(context, node, f"settle_{load}")]
        nodeset.append(f"v({node})={{loop_low_a - {error:g}}}")

    # the whole regulator for the servo
    lines += [f"xregulator vdd 0 vset vout_regulator {name}",
              f"iload_regulator vout_regulator 0 {SERVO_LOAD_UA:g}u"]
    nodeset += regulator_guesses(context, first)
    lines.append(".nodeset " + " ".join(nodeset))

    lines += [".control", "set noaskquit"]
    for index, point in enumerate(at):
        lines += point_lines(context, index, point)
    lines += [".endc", ".end", ""]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


MARGIN_LINES = (
    "let gain_{name} = {gain}",
    "let db_{name} = db(gain_{name})",
    "let phase_{name} = cph(gain_{name}) * 180 / pi",
    "let above_{name} = db_{name} ge 0",
    "let crossing_{name} = abs(above_{name}{low} - above_{name}{high})",
    "let count_{name} = mean(crossing_{name}) * {last}",
    "let share_{name} = db_{name}{low} / ((db_{name}{low} - db_{name}{high}) * crossing_{name} + 1 - crossing_{name})",
    "let margins_{name} = 180 + phase_{name}{low} + share_{name} * (phase_{name}{high} - phase_{name}{low})",
    "let candidates_{name} = margins_{name} * crossing_{name} + {none} * (1 - crossing_{name})",
    "let least_{name} = vecmin(candidates_{name})",
    "let crossovers_{name} = exp(log_frequency{low} + share_{name} * (log_frequency{high} - log_frequency{low}))",
    "let crossover_{name} = vecmax((candidates_{name} le least_{name}) * crossing_{name} * crossovers_{name})",
    'echo "{name}_crossings = $&count_{name}"',
    "if count_{name} gt 0",
    '  echo "{name}_pm = $&least_{name}"',
    '  echo "{name}_fc = $&crossover_{name}"',
    "end",
)


def margin_lines(gain, name):
    """Least phase margin over every unity crossing of gain and its crossover, echoed as name_*.

    Each crossing is interpolated in dB against log frequency between its two points, and a
    rising crossing counts as well as a falling one. Every vector carries the loop's name, since
    a let that fails keeps the value that an earlier loop left under the same name.
    """
    last = SWEEP_POINTS - 1
    fields = {"gain": gain, "name": name, "low": f"[0,{last - 1}]", "high": f"[1,{last}]", "last": last,
              "none": f"{NO_CROSSING:g}"}
    return [line.format(**fields) for line in MARGIN_LINES]


def analysis(command, label):
    """An analysis whose figures are taken only from the plot that it made.

    A failed analysis leaves the plot before it current, and every let would read that plot, so
    the lines that follow run only inside the if that this opens.
    """
    return ["set before = $curplot", command, "strcmp unchanged $curplot $before",
            "if $unchanged eq 0",
            f'  echo "loops: {command.split()[0]} failed at {label}"',
            "else"]


def sweep(label):
    """An ac analysis as analysis() opens it, its figures taken only from a sweep of SWEEP_POINTS."""
    return analysis(f"ac {SWEEP}", label) + [
        "  let points = length(frequency)",
        f"  if points ne {SWEEP_POINTS}",
        f'    echo "loops: ac gave $&points points, not {SWEEP_POINTS}, at {label}"',
        "  else",
        "    let log_frequency = ln(real(frequency))"]


def indented(lines, depth):
    return [" " * depth + line for line in lines]


def point_lines(context, index, point):
    prefix = f"p{index}"
    lines = ["", f"* {point.label}", "destroy all", "unset voltage_plot"]
    lines += [f"alterparam {key}={value:.9g}" for key, value in point_values(context, point).items()]
    lines += ["reset", f"option temp={point.temperature}"]

    # operating point
    lines += analysis("op", point.label)
    lines += [f'  echo "{prefix}_vout_{loop.name} = $&vout_{loop.name}"' for loop in loops(context)]
    lines += ["  let tap_error = v(xregulator.xcore.servo) - v(vset)", f'  echo "{prefix}_tap_servo = $&tap_error"',
              "end"]

    # every loop break driven at once, since the instances share only ideal sources
    lines += sweep(point.label)
    for loop in loops(context):
        gain = f"-v(vout_{loop.name}) / v(x{loop.name}.loop_in)"
        lines += indented(margin_lines(gain, f"{prefix}_{loop.name}"), 4)
    lines += ["    let servo_voltage = -v(xregulator.xcore.servo) / v(xregulator.xcore.servo_in)",
              "    set voltage_plot = $curplot", "  end", "end"]

    # the voltage ratio alone rose back through unity at 1.4 MHz (tt, -40 C, res nom, 1.6 V), where
    # the servo's input, a gate with a capacitor on the tap, takes more of the injected voltage than
    # the ladder does, so the servo's gain is Middlebrook's from a voltage and a current injection
    lines += ["alter @v.xregulator.xcore.vbreak[acmag] = 0", "alter @i.xregulator.xcore.ibreak[acmag] = 1"]
    lines += sweep(point.label)
    lines += ["    let inner = -i(v.xregulator.xcore.vbreak)",
              "    let servo_current = (1 - inner) / inner",
              "    let servo_voltage = {$voltage_plot}.servo_voltage",
              "    let servo_gain = (servo_voltage * servo_current - 1) / (servo_voltage + servo_current + 2)"]
    lines += indented(margin_lines("servo_gain", f"{prefix}_servo"), 4)
    lines += ["  end", "end"]

    # closed servo loop from VSET to the tap
    lines += ["alter @i.xregulator.xcore.ibreak[acmag] = 0", "alter @vset[acmag] = 1"]
    lines += sweep(point.label)
    lines += ["    let closed = db(v(xregulator.xcore.servo))",
              "    let closed_low = closed[0]",
              "    let peaking = vecmax(closed) - closed_low",
              f"    if abs(closed_low) gt {FOLLOW_DB:g}",
              f'      echo "loops: the servo tap does not follow VSET at 1 kHz ($&closed_low dB) at {point.label}"',
              "    else",
              f'      echo "{prefix}_peaking_servo = $&peaking"',
              "    end",
              "  end",
              "end"]

    # block A settling at each load
    lines += analysis(f"tran {SETTLE_STEP_US:g}u {SETTLE_TO_US}u", point.label)
    for load in SETTLE_LOADS_NA:
        node = f"v(vout_settle_{load})"
        top, bottom, finish, cycle = (f"{word}_{load}" for word in ("top", "bottom", "finish", "cycle"))
        lines += ["  let measured = 0",
                  f"  meas tran {top} max {node} from={SETTLE_FROM_US}u to={SETTLE_TO_US}u > /dev/null",
                  f"  meas tran {bottom} min {node} from={SETTLE_FROM_US}u to={SETTLE_TO_US}u > /dev/null",
                  f"  meas tran {finish} find {node} at={SETTLE_TO_US}u > /dev/null",
                  f"  let measured = length({top}) * length({bottom}) * length({finish})",
                  "  if measured gt 0",
                  f"    let {cycle} = ({top} - {bottom}) * 1e3",
                  f'    echo "{prefix}_cycle_settle_{load} = $&{cycle}"',
                  f'    echo "{prefix}_vout_settle_{load} = $&{finish}"',
                  "  end"]
    lines += ["end"]
    return lines


def parsed(text, names, path):
    try:
        return figures.parse(text, names)
    except ValueError as error:
        said = [line for line in text.splitlines() if line.startswith("loops:")]
        note = f"; the deck says '{said[0]}'" if said else ""
        raise ProofError(f"{path}: {error}{note}") from None


def margin(text, name, path):
    """(margin, crossover) of one loop at one point, or None where the deck found no crossing."""
    count = parsed(text, [f"{name}_crossings"], path)[f"{name}_crossings"]
    if count < 0 or abs(count - round(count)) > 1e-6:
        raise ProofError(f"{path}: {name}_crossings is {count:g}, not a count")
    if round(count) == 0:
        stray = [key for key in (f"{name}_pm", f"{name}_fc") if re.search(rf"(?m)^{key} = ", text)]
        if stray:
            raise ProofError(f"{path}: {stray[0]} printed where no unity crossing was found")
        return None
    found = parsed(text, [f"{name}_pm", f"{name}_fc"], path)
    return found[f"{name}_pm"], found[f"{name}_fc"]


def margin_row(case, figure, result, limit, deck):
    if result is None:
        return judged(f"{case}, no unity crossing from 1 kHz to 1 GHz", figure, None, limit, True, deck)
    return judged(f"{case}, crossover {result[1] / 1e3:.0f} kHz", figure, result[0], limit, True, deck)


def judged(case, figure, value, limit, at_least, deck, unit="deg"):
    """A row met where value lies on the limit's side or on the limit itself; no figure is a miss."""
    met = value is not None and (value >= limit if at_least else value <= limit)
    bound = "at least" if at_least else "at most"
    return Row(case, figure, value, f"{bound} {limit:g} {unit}", met, deck)


def point_rows(context, text, index, point, path, deck):
    """Every row of one point of a corner set's log."""
    prefix = f"p{index}"
    limit = report_value(context, "margins", "phase_margin_deg")
    made = []
    for loop in loops(context):
        vout = parsed(text, [f"{prefix}_vout_{loop.name}"], path)[f"{prefix}_vout_{loop.name}"]
        case = f"{point.label}, {loop.load}, VOUT {vout:.4f} V"
        made.append(margin_row(case, loop.figure, margin(text, f"{prefix}_{loop.name}", path), limit, deck))

    for load in SETTLE_LOADS_NA:
        names = [f"{prefix}_cycle_settle_{load}", f"{prefix}_vout_settle_{load}"]
        values = parsed(text, names, path)
        case = (f"{point.label}, block A, {START_NA / 1e3:g} uA falling to {load / 1e3:g} uA at {STEP_AT_US} us,"
                f" VOUT {values[names[1]]:.4f} V at {SETTLE_TO_US} us")
        made.append(judged(case, f"cycle_{load / 1e3:g}ua_mv".replace(".", "p"), values[names[0]], SETTLED_MV,
                           False, deck, f"mV peak to peak from {SETTLE_FROM_US} to {SETTLE_TO_US} us"))

    tap = parsed(text, [f"{prefix}_tap_servo"], path)[f"{prefix}_tap_servo"]
    if abs(tap) > TAP_FAR_V:
        raise ProofError(f"{path}: the servo tap stands {tap * 1e3:.1f} mV from VSET at {point.label}")
    case = f"{point.label}, {SERVO_LOAD_UA:g} uA load on the regulator"
    made.append(margin_row(case, "pm_servo_deg", margin(text, f"{prefix}_servo", path), limit, deck))
    peaking = parsed(text, [f"{prefix}_peaking_servo"], path)[f"{prefix}_peaking_servo"]
    made.append(judged(case, "peaking_servo_db", peaking, PEAKING_DB, False, deck, "dB above 1 kHz, VSET to the tap"))
    return made


def log_rows(context, process, res, log_path):
    """Every row of one corner set from its log; a missing, doubled or garbled figure fails."""
    text = read(log_path)
    deck = str(Path(log_path).with_name("run.sp"))
    made = []
    for index, point in enumerate(points(context.spec, process, res)):
        made += point_rows(context, text, index, point, log_path, deck)
    return made


def measured(context, root, sets, workers=None):
    jobs = [runner.Job(f"loops_{process}_{res}", deck(context, process, res)) for process, res in sets]
    try:
        results = runner.run(jobs, root, workers)
    except runner.SimulationError as error:
        raise ProofError(f"loops: {error}") from None
    made = []
    for (process, res), result in zip(sets, results):
        made += log_rows(context, process, res, result.folder / "run.log")
    return made


def run(context, root, workers=None):
    """The damping rows of every loop at every corner set, temperature and supply."""
    return measured(context, root, corner_sets(context.spec), workers)


def worst(rows):
    """The least of an at-least figure's rows or the most of an at-most one's; no figure is worst."""
    if not rows:
        raise ProofError("no rows to pick a worst from")
    if len({row.figure for row in rows}) != 1 or len({row.limit for row in rows}) != 1:
        raise ProofError(f"rows of more than one figure or limit: {sorted({row.figure for row in rows})}")
    missing = [row for row in rows if row.value is None]
    if missing:
        return missing[0]
    if rows[0].limit.startswith("at least"):
        return min(rows, key=lambda row: row.value)
    return max(rows, key=lambda row: row.value)
