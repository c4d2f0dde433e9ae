import importlib
import json
import time
from pathlib import Path

from .context import ProofError, load

# thresholds and quiescent come from one set of runs, which go first; the loop and power-up runs follow
SECTIONS = ("thresholds", "quiescent", "loops", "powerup")
LATER = ("loops", "powerup")


def pending_keys(path):
    """Keys of signoff/pending, the first word of each row."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ProofError(f"cannot read the pending list {path} ({error.strerror})") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def section_module(name):
    return importlib.import_module(f"{__name__}.{name}")


def verdict(name, rows, pending):
    """Problems of one section and whether they fail the proof.

    A section on the pending list may miss, and must miss, since its row is removed once it is met.
    """
    key = f"proof:{name}"
    missed = [row for row in rows if not row.met]
    if not rows:
        return [f"{name}: no figure at all"], True
    if key in pending:
        if not missed:
            return [f"{name}: every figure is met, so {key} must leave the pending list"], True
        return [f"{name}: open ({key} is pending): {row.message()}" for row in missed], False
    return [f"{name}: FAIL {row.message()}" for row in missed], bool(missed)


def summary(sections):
    """The figures that a reader looks for first."""
    from .thresholds import worst

    lines = []
    crossings = [row for row in sections.get("thresholds", ()) if row.figure.startswith("threshold ")
                 and not row.figure.startswith(("threshold order", "threshold dead band", "threshold tap"))]
    if crossings:
        row = worst(crossings)
        # the word threshold is kept for failures, which the threshold_swap fault looks for
        section = row.figure[len("threshold "):]
        lines.append(f"largest section error {row.error * 1e3:+.1f} mV ({section} at {row.case})")
    bands = [row for row in sections.get("thresholds", ()) if row.figure.startswith("threshold dead band")]
    if bands:
        row = min(bands, key=lambda row: row.value)
        lines.append(f"least dead band {row.value * 1e3:.1f} mV ({row.figure[len('threshold dead band '):]} at {row.case})")
    if sections.get("quiescent"):
        row = worst(sections["quiescent"])
        lines.append(f"largest quiescent error {row.error:+.1%} ({row.value:.3f} uA at {row.case})")
    if sections.get("powerup"):
        row = section_module("powerup").slowest(sections["powerup"])
        value = "never in the window" if row.value is None else f"{row.value:.2f} ms"
        lines.append(f"slowest power-up {value} ({row.case})")
    for figure in sorted({row.figure for row in sections.get("loops", ())}):
        rows = [row for row in sections["loops"] if row.figure == figure]
        missed = sum(not row.met for row in rows)
        row = section_module("loops").worst(rows)
        value = "no figure" if row.value is None else f"{row.value:.4g}"
        lines.append(f"loops: {figure}, {len(rows) - missed} of {len(rows)} met, worst {value} ({row.limit}) "
                     f"at {row.case}")
    return lines


def prove(spec, design_path, pending_path, out, workers=None, report=print):
    """Runs every section into out, writes proof.json beside the design, and returns the exit status."""
    started = time.monotonic()
    pending = pending_keys(pending_path)
    context = load(spec, design_path)
    out = Path(out)
    sections, timings, problems, failed = {}, {}, [], False

    def record(name, rows, seconds):
        nonlocal failed
        sections[name] = rows
        timings[name] = round(seconds, 1)
        found, fails = verdict(name, rows, pending)
        problems.extend(found)
        failed = failed or fails

    try:
        begun = time.monotonic()
        threshold_rows, quiescent_rows = section_module("thresholds").run(context, out / "thresholds", workers)
        spent = time.monotonic() - begun
        record("thresholds", threshold_rows, spent)
        record("quiescent", quiescent_rows, 0.0)

        # a sizing whose thresholds or current miss is not worth the loop and power-up runs
        if not failed:
            for name in LATER:
                begun = time.monotonic()
                rows = section_module(name).run(context, out / name, workers)
                record(name, rows, time.monotonic() - begun)
    except ProofError as error:
        problems.append(f"proof: {error}")
        failed = True

    lines = summary(sections) if sections else []
    elapsed = round(time.monotonic() - started, 1)
    result = {"design": str(design_path), "failed": failed, "seconds": elapsed, "section_seconds": timings,
              "problems": problems, "summary": lines,
              "sections": {name: [row.as_json() for row in rows] for name, rows in sections.items()}}
    target = Path(design_path).with_name("proof.json")
    target.write_text(json.dumps(result, indent=1) + "\n")

    for line in lines + problems:
        report(line)
    left = [name for name in SECTIONS if name not in sections]
    if left:
        report(f"proof: not run: {', '.join(left)}")
    report(f"proof: {'FAIL' if failed else 'done'} in {elapsed:.0f} s, {target}")
    return 1 if failed else 0
