import argparse
import sys
import time

from .. import design as design_module
from .. import spec as spec_module
from ..devices import table
from . import block_areas, block_sizing, design, ladder
from .rules import SizingError


def measure(tables_dir, spec_path):
    """Seconds spent loading the tables, sizing from them, and drawing the blocks (which fcoc layout does)."""
    specification = spec_module.load(spec_path)

    start = time.perf_counter()
    loaded = block_sizing.load_tables(tables_dir)
    loading = time.perf_counter() - start

    start = time.perf_counter()
    record, _, _ = design(specification, loaded)
    sizing = time.perf_counter() - start

    start = time.perf_counter()
    block_areas(design_module.parse(record))
    layout = time.perf_counter() - start
    return {"loading": loading, "sizing": sizing, "layout": layout}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fcoc.sizing.benchmark",
                                     description="time the table loading and the sizing of one specification")
    parser.add_argument("tables", help="folder of device tables")
    parser.add_argument("spec", help="specification (TOML)")
    args = parser.parse_args(argv)

    try:
        times = measure(args.tables, args.spec)
    except (spec_module.SpecError, SizingError, ladder.LadderError, table.TableError,
            design_module.DesignError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    print(f"loading tables  {times['loading']:.3f} s")
    print(f"sizing          {times['sizing']:.3f} s")
    print(f"sizing/loading  {times['sizing'] / times['loading']:.2f}")
    print(f"layout drawing  {times['layout']:.3f} s, done by fcoc layout, not in the sizing time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
