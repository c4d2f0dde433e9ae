import argparse
import json
import sys
from pathlib import Path

from .. import kit
from . import figures, runner

CELLS = ("block_a", "block_b", "block_c", "servo", "bias", "startup", "ladder", "core")

# VOUT is forced from 0.85 V to 1.15 V over 3 ms once the supply is up; the supply current is
# read where the ramp passes 1.0 V, inside block A's dead band
RAMP_START_US = 300.0
RAMP_US = 3000.0
RAMP_LOW = 0.85
RAMP_HIGH = 1.15
REST = 1.0
WINDOW_US = 20.0


def deck(folder, name, blocks, corner="tt", temperature=27, vdd=1.6, vset=1.0):
    """Power-up, then VOUT forced slowly through every threshold; each section's crossing and the supply current."""
    folder = Path(folder)
    includes = [f".include {folder / f'{name}_{cell}.spice'}" for cell in CELLS] + [f".include {folder / f'{name}.spice'}"]
    stop = RAMP_START_US + RAMP_US
    rest = RAMP_START_US + RAMP_US * (REST - RAMP_LOW) / (RAMP_HIGH - RAMP_LOW)
    lines = [f"{name} thresholds and supply current with VOUT forced", *kit.model_lines(corner), *includes,
             f".temp {temperature}",
             f"vdd vdd 0 pwl(0 0 100u {vdd})", f"vset vset 0 {vset}",
             f"vout vout 0 pwl(0 0 100u {RAMP_LOW} {RAMP_START_US}u {RAMP_LOW} {stop}u {RAMP_HIGH})",
             f"xdut vdd 0 vset vout {name}",
             ".option method=gear reltol=1e-4",
             ".control", f"tran 2u {stop}u uic"]

    # each output falls through VDD/2 as VOUT rises through its threshold
    for block in blocks:
        for end, node in (("low", "gate_n"), ("high", "gate_p")):
            lines += [f"meas tran {end}_{block} find v(vout) when v(xdut.xcore.xblock_{block}.{node})={vdd / 2} fall=last"
                      " > /dev/null",
                      f"echo \"{end}_{block} = $&{end}_{block}\""]
    lines += [f"meas tran supply avg i(vdd) from={rest - WINDOW_US / 2}u to={rest + WINDOW_US / 2}u > /dev/null",
              "let iq_ua = -supply * 1e6", "echo \"iq_ua = $&iq_ua\"", ".endc", ".end", ""]
    text = "\n".join(lines)
    kit.check_deck(text)
    return text


def parse(text, blocks):
    """Each threshold and the supply current exactly once, each a number; anything else fails."""
    return figures.parse(text, [f"{end}_{block}" for block in blocks for end in ("low", "high")] + ["iq_ua"])


def order_problems(found, blocks):
    """Sections out of the order V_low,C < V_low,B < V_low,A < V_high,A < V_high,B < V_high,C.

    blocks runs from the innermost block outwards.
    """
    sequence = [f"low_{block}" for block in reversed(blocks)] + [f"high_{block}" for block in blocks]
    return [f"{first} {found[first]:.4f} V is not below {second} {found[second]:.4f} V"
            for first, second in zip(sequence, sequence[1:]) if not found[first] < found[second]]


def predicted(report, corner, temperature, res, vdd):
    rows = [row for row in report["thresholds"] if (row["corner"], row["temperature"], row["res"], row["vdd"])
            == (corner, temperature, res, vdd)]
    if not rows:
        raise ValueError(f"report has no thresholds at {corner}, {temperature} C, res {res}, {vdd} V")
    values = {}
    for row in rows:
        values[f"low_{row['block']}"] = row["vlow"]
        values[f"high_{row['block']}"] = row["vhigh"]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fcoc.sim.first_look")
    parser.add_argument("design", help="design.json beside its report.json and netlists")
    parser.add_argument("--out", default="build/first_look", help="run folder")
    args = parser.parse_args(argv)

    design_path = Path(args.design)
    record = json.loads(design_path.read_text())
    report = json.loads(design_path.with_name("report.json").read_text())
    blocks = list(record["block"])
    text = deck(design_path.parent.resolve(), record["name"], blocks)
    result = runner.run([runner.Job("tt_27_1.6", text)], args.out)[0]
    found = parse(result.log, blocks)
    expected = predicted(report, "tt", 27, "nom", 1.6)
    print("| Figure | Predicted | Schematic | Difference |")
    print("|---|---|---|---|")
    for name, value in expected.items():
        print(f"| {name} | {value:.4f} V | {found[name]:.4f} V | {(found[name] - value) * 1e3:+.1f} mV |")
    nominal = report["quiescent"]["nominal_ua"]
    print(f"| iq_ua | {nominal:.3f} uA | {found['iq_ua']:.3f} uA | {(found['iq_ua'] / nominal - 1) * 100:+.1f} % |")
    problems = order_problems(found, blocks)
    for problem in problems:
        print(f"order: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
