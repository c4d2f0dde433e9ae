import argparse
import sys
from pathlib import Path

from . import design as design_module
from . import netlist
from .layout import block as block_layout
from .layout import cell as cell_layout
from .layout.primitives import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fcoc")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (("netlist", "write the block netlists"), ("layout", "draw the block and cell layouts")):
        command = commands.add_parser(name, help=about)
        command.add_argument("design", help="design record (TOML)")
        command.add_argument("--out", default=None, help="output folder (default build/NAME)")
    sizing_parser = commands.add_parser("size", help="size the regulator from a specification")
    sizing_parser.add_argument("spec", help="specification (TOML)")
    sizing_parser.add_argument("--tables", default="build/tables", help="device tables")
    sizing_parser.add_argument("--out", default=None, help="design.json path (default build/NAME/design.json)")

    proof = commands.add_parser("proof", help="the sizing's predictions against ngspice")
    proof.add_argument("spec", help="specification (TOML)")
    proof.add_argument("--design", default=None, help="design.json (default build/NAME/design.json)")
    proof.add_argument("--pending", default="signoff/pending", help="pending list")
    proof.add_argument("--out", default=None, help="run folder (default build/NAME/proof)")
    proof.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")

    tables = commands.add_parser("tables", help="sweep the kit's devices into lookup tables")
    tables.add_argument("--out", default="build/tables", help="output folder")
    tables.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
    args = parser.parse_args(argv)

    if args.command == "tables":
        return build_tables(args)
    if args.command == "size":
        return size(args)
    if args.command == "proof":
        return run_proof(args)

    try:
        record = design_module.load(args.design)
        out = Path(args.out or Path("build") / record.name)
        if args.command == "netlist":
            written = netlist.write(record, out)
            if record.ladder is not None:
                written.append(write_ladder(record, out))
            if record.ladder is not None and record.cells and record.output_capacitor is not None:
                written += write_regulator(record, out)
        else:
            blocks = block_layout.write(record, out)
            parts = cell_layout.write(record, out)
            written = blocks + parts
            if record.ladder is not None:
                written.append(write_area(record, out, blocks, parts))
    except (design_module.DesignError, LayoutError) as error:
        print(f"fcoc: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


def sized_ladder(record):
    from .sizing import ladder

    try:
        return ladder.from_json(record.ladder, record.vset)
    except (KeyError, TypeError, ValueError) as error:
        raise design_module.DesignError(f"{record.source}: ladder cannot be read ({error})") from None


def write_ladder(record, out):
    target = Path(out) / f"{record.name}_ladder.spice"
    target.write_text(netlist.ladder_netlist(record.name, sized_ladder(record), Path(record.source).name))
    return target


def write_regulator(record, out):
    core = Path(out) / f"{record.name}_core.spice"
    try:
        core.write_text(netlist.core_netlist(record, list(sized_ladder(record).taps)))
    except ValueError as error:
        raise design_module.DesignError(str(error)) from None
    top = Path(out) / f"{record.name}.spice"
    top.write_text(netlist.top_netlist(record))
    return [core, top]


def write_area(record, out, blocks, parts):
    import json

    import gdstk

    from . import sizing

    def area(path):
        (x0, y0), (x1, y1) = gdstk.read_gds(path).top_level()[0].bounding_box()
        return round((x1 - x0) * (y1 - y0), 1)

    drawn = {f"block_{name}": area(path) for name, path in zip(record.blocks, blocks)}
    drawn.update({name: area(path) for name, path in zip(record.cells or {}, parts)})
    areas = sizing.core_area(drawn, sized_ladder(record))
    target = Path(out) / "area.json"
    target.write_text(json.dumps(areas, indent=1) + "\n")
    return target


def size(args):
    from . import sizing, spec
    from .devices import table
    from .sizing import ladder

    try:
        specification = spec.load(args.spec)
        out = Path(args.out or Path("build") / specification.name / "design.json")
        sizing.run(specification, args.tables, out)
    except (spec.SpecError, sizing.SizingError, ladder.LadderError, table.TableError,
            design_module.DesignError) as error:
        print(f"fcoc: {error}", file=sys.stderr)
        return 1
    print(out)
    return 0


def run_proof(args):
    from . import kit, proof, spec

    try:
        specification = spec.load(args.spec)
        design = Path(args.design or Path("build") / specification.name / "design.json")
        out = Path(args.out or design.parent / "proof")
        return proof.prove(specification, design, args.pending, out, args.jobs)
    except (spec.SpecError, proof.ProofError, kit.KitError) as error:
        print(f"fcoc: proof: {error}", file=sys.stderr)
        return 1


def build_tables(args):
    from . import kit
    from .devices import sweep, table
    from .sim import raw, runner

    try:
        written = sweep.build(args.out, args.jobs)
    except (kit.KitError, runner.SimulationError, raw.RawError, table.TableError) as error:
        print(f"fcoc: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
