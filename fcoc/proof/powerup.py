import re

from .. import kit
from ..sim import figures, runner
from .context import Point, ProofError, Row

VDD = 1.6
RAMP_MS = 100.0
SETTLE_MS = 10.0
LOAD = "no load"

# the step is bounded by a count of steps over the ramp. the servo bench's 100 ms ramp ended on
# the ladder's false solution at fs, -40 C, 1.6 V with 1 ms steps. at 0.1 ms the window entry is
# within 0.4 us of its value at 0.05 ms at every point; 0.5 ms steps were up to 3.3 us off
STEPS = 1000

# printed in place of t_window_ms when VOUT ends outside the window, so that a missing line still fails
NEVER = "never"

FIGURES = ("t_window_ms", "vout_end_v", "ladder_end_ua")


def tag(temperature):
    return f"m{-temperature}" if temperature < 0 else f"{temperature}"


def ladder_dead_ua(context):
    """A tenth of the least ladder current that the sizing predicts."""
    try:
        return context.report["bias"]["ladder_ua"]["least"] / 10
    except (KeyError, TypeError) as error:
        raise ProofError(f"report has no bias.ladder_ua.least ({error})") from None


def ladder_probe(context):
    """The current into the ladder top, as the device current of its top bar's upper head.

    The top cell has no meter between the servo's driver and the ladder, so the current is read
    inside the kit's resistor subcircuit.
    """
    section = context.ladder.sections[-1]
    bar = f"xr{section.bars - 1}_{section.top}".lower()
    return f"@r.xdut.xcore.xladder.{bar}.x0.rend2[i]"


def deck(context, process, temperatures=kit.TEMPERATURES):
    spec = context.spec
    stop = RAMP_MS + SETTLE_MS
    centre = (spec.window_min + spec.window_max) / 2
    half = (spec.window_max - spec.window_min) / 2
    probe = ladder_probe(context)
    lines = [f"{context.name} power-up over {RAMP_MS:g} ms to {VDD} V at {process}, res nom, {LOAD}",
             *kit.model_lines(process), *context.regulator_includes(),
             f"vdd vdd 0 pwl(0 0 {RAMP_MS:g}m {VDD})",
             f"vset vset 0 {context.record.vset}",
             f"xdut vdd 0 vset vout {context.name}",
             ".option method=gear reltol=1e-4",
             ".control"]

    for temperature in temperatures:
        name = tag(temperature)

        # a failed tran leaves the const plot current, so every measure below fails rather than
        # reading the run before it. reset drops the save list, so it is given again after each
        lines += ["", f"* {temperature} C", "destroy all", "reset", f"option temp={temperature}",
                  f"save v(vout) v(vdd) {probe}",
                  f"tran {RAMP_MS / STEPS:g}m {stop:g}m 0 {RAMP_MS / STEPS:g}m uic"]

        # end point, then the window entry
        lines += [f"let ladder_current = -{probe}",
                  f"meas tran vout_end find v(vout) at={stop:g}m > /dev/null",
                  f"meas tran ladder_end find ladder_current at={stop:g}m > /dev/null",
                  "let measured = 0",
                  "let measured = length(vout_end) * length(ladder_end)",
                  "if measured eq 0",
                  f"  echo \"powerup: a measure at {temperature} C failed, no figure of that run\"",
                  "else",
                  "  let ladder_ua = ladder_end * 1e6",
                  f"  echo \"vout_end_v_{name} = $&vout_end\"",
                  f"  echo \"ladder_end_ua_{name} = $&ladder_ua\"",
                  f"  if abs(vout_end - {centre:.6g}) gt {half:.6g}",
                  f"    echo \"t_window_ms_{name} = {NEVER}\"",
                  "  else",
                  f"    let excursion = abs(v(vout) - {centre:.6g})",
                  f"    meas tran entry when excursion={half:.6g} cross=last > /dev/null",
                  "    let entry_ms = entry * 1e3",
                  f"    echo \"t_window_ms_{name} = $&entry_ms\"",
                  "  end",
                  "end"]
    lines += [".endc", ".end", ""]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


def job(context, process):
    return runner.Job(f"powerup_{process}", deck(context, process))


def parse(text, temperatures=kit.TEMPERATURES):
    """Each figure at each temperature exactly once; t_window_ms may be the never marker."""
    found = {}
    for temperature in temperatures:
        name = tag(temperature)
        values = {}
        window = f"t_window_ms_{name}"
        lines = re.findall(rf"(?m)^{window} = (.*)$", text)
        try:
            if len(lines) == 1 and lines[0].strip() == NEVER:
                values["t_window_ms"] = None
            else:
                values["t_window_ms"] = figures.parse(text, [window])[window]
            for figure in FIGURES[1:]:
                values[figure] = figures.parse(text, [f"{figure}_{name}"])[f"{figure}_{name}"]
        except ValueError as error:
            raise ProofError(f"power-up at {temperature} C: {error}") from None
        found[temperature] = values
    return found


def judge(context, point, values, deck_path):
    spec = context.spec
    dead = ladder_dead_ua(context)
    case = f"{point.label}, {LOAD}"
    window = f"{spec.window_min:.2f} to {spec.window_max:.2f} V"
    entry = values["t_window_ms"]
    vout = values["vout_end_v"]
    ladder = values["ladder_end_ua"]
    return [
        Row(case, "t_window_ms", entry, f"VOUT in {window} from then to {RAMP_MS + SETTLE_MS:g} ms",
            entry is not None, deck_path),
        Row(case, "vout_end_v", vout, f"{window} at {RAMP_MS + SETTLE_MS:g} ms",
            spec.window_min <= vout <= spec.window_max, deck_path),
        Row(case, "ladder_end_ua", ladder, f"at least {dead:.4g} uA, else the bias is dead", ladder >= dead,
            deck_path),
    ]


def slowest(rows):
    """The t_window_ms row of the slowest power-up; one that never enters the window is slowest."""
    entries = [row for row in rows if row.figure == "t_window_ms"]
    if not entries:
        raise ProofError("no t_window_ms row to pick the slowest power-up from")
    return max(entries, key=lambda row: (row.value is None, row.value or 0.0))


def run(context, root, workers=None, processes=kit.CORNERS):
    """The regulator ramped from zero to 1.6 V over 100 ms at each process, res nom, and each temperature.

    One ngspice run a process; every point is judged on the last instant of its run.
    """
    jobs = [job(context, process) for process in processes]
    try:
        results = runner.run(jobs, root, workers)
    except runner.SimulationError as error:
        raise ProofError(f"power-up: {error}") from None

    # three figures a point
    rows = []
    for process, result in zip(processes, results):
        deck_path = str(result.folder / "run.sp")
        try:
            found = parse(result.log)
        except ProofError as error:
            raise ProofError(f"{error} (log {result.folder / 'run.log'})") from None
        for temperature in kit.TEMPERATURES:
            point = Point(process, "nom", temperature, VDD)
            rows += judge(context, point, found[temperature], deck_path)
    return rows
