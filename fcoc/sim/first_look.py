import argparse
import sys

from .. import kit
from ..proof import ProofError, context, thresholds
from ..proof.context import Point
from . import runner

NOMINAL = Point("tt", "nom", 27, 1.6)


def main(argv=None):
    """The proof's threshold deck at tt, 27 C, 1.6 V alone, as a table beside the predictions."""
    parser = argparse.ArgumentParser(prog="python -m fcoc.sim.first_look")
    parser.add_argument("design", help="design.json beside its report.json and netlists")
    parser.add_argument("--out", default="build/first_look", help="run folder")
    args = parser.parse_args(argv)

    # one point's deck reads the record and the netlists only, so no specification is loaded
    try:
        loaded = context.load(None, args.design)
        blocks = list(loaded.record.blocks)
        text = thresholds.corner_deck(loaded, NOMINAL.process, NOMINAL.res, [NOMINAL])
        result = runner.run([runner.Job("tt_27_1.6", text)], args.out)[0]
        found = thresholds.read(result.log, ["p0"], blocks, "first look")["p0"]
        expected = thresholds.predicted(loaded.report, NOMINAL.process, NOMINAL.temperature, NOMINAL.res, NOMINAL.vdd)
        nominal = thresholds.predicted_quiescent(loaded.report, NOMINAL.res, NOMINAL.temperature)
        least, inner = thresholds.least_dead_band(loaded.report)
    except (ProofError, runner.SimulationError, kit.KitError) as error:
        print(f"first look: {error}", file=sys.stderr)
        return 1

    print("| Figure | Predicted | Schematic | Difference |")
    print("|---|---|---|---|")
    for name in thresholds.sequence(blocks):
        value = expected[name]
        print(f"| {name} | {value:.4f} V | {found[name]:.4f} V | {(found[name] - value) * 1e3:+.1f} mV |")
    print(f"| iq_ua | {nominal:.3f} uA | {found['iq_ua']:.3f} uA | {(found['iq_ua'] / nominal - 1) * 100:+.1f} % |")
    problems = [row for row in thresholds.order_rows(NOMINAL.label, found, blocks, least, inner, "first look")
                if not row.met]
    for row in problems:
        print(f"order: {row.message()}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
