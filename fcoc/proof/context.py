import json
from dataclasses import dataclass
from pathlib import Path

from .. import design as design_module
from .. import kit, sizing
from ..sizing import ladder as ladder_sizing

# the regulator's cells in the order that a deck includes them
CELLS = ("block_a", "block_b", "block_c", "servo", "bias", "startup", "ladder", "core")


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    case: str
    figure: str
    value: object
    limit: str
    met: bool
    deck: str
    error: float = None

    def message(self):
        value = "no figure" if self.value is None else f"{self.value:.4g}"
        return f"{self.figure} {value} at {self.case} (limit {self.limit})"

    def as_json(self):
        return {"case": self.case, "figure": self.figure, "value": self.value, "limit": self.limit,
                "met": self.met, "deck": self.deck, "error": self.error}


@dataclass(frozen=True)
class Point:
    process: str
    res: str
    temperature: int
    vdd: float

    @property
    def label(self):
        return f"{self.process}, {self.temperature} C, res {self.res}, {self.vdd} V"


@dataclass(frozen=True)
class Context:
    spec: object
    record: object
    data: dict
    report: dict
    netlists: Path
    ladder: object
    design_path: Path = None

    @property
    def name(self):
        return self.record.name

    def netlist(self, cell=None):
        suffix = f"_{cell}" if cell else ""
        return self.netlists / f"{self.name}{suffix}.spice"

    def regulator_includes(self):
        """Every netlist of the regulator, each checked to exist."""
        paths = [self.netlist(cell) for cell in CELLS] + [self.netlist()]
        missing = [path for path in paths if not path.is_file()]
        if missing:
            raise ProofError(f"netlist {missing[0]} was not written")
        return [f".include {path}" for path in paths]


def corner_sets(spec):
    """The sign-off's corners: each process at nominal resistance, and tt at each resistor corner.

    Each set shares one model load, so one ngspice process runs it and loops over temperature and supply.
    """
    sets = [(process, "nom") for process in kit.CORNERS]
    sets += [("tt", res) for res in kit.RES_CORNERS if res != "nom"]
    return sets


def points(spec, process, res, supplies=None):
    supplies = supplies or (spec.vdd_min, spec.vdd_max)
    return [Point(process, res, temperature, vdd) for temperature in kit.TEMPERATURES for vdd in supplies]


def load(spec, design_path):
    """The specification, the design record with its report, and the netlists beside them."""
    design_path = Path(design_path)
    report_path = sizing.report_path(design_path)
    try:
        data = json.loads(design_path.read_text())
        report = json.loads(report_path.read_text())
    except OSError as error:
        raise ProofError(f"cannot read {error.filename} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ProofError(f"{design_path.name} or {report_path.name} is not valid JSON ({error})") from None
    try:
        record = design_module.load(design_path)
        ladder = ladder_sizing.from_json(record.ladder, record.vset)
    except (design_module.DesignError, KeyError, TypeError, ValueError) as error:
        raise ProofError(f"{design_path}: {error}") from None
    return Context(spec, record, data, report, design_path.parent.resolve(), ladder, design_path)
