import math
from dataclasses import dataclass

from . import files
from .design import KITS


class SpecError(ValueError):
    pass


SCHEMA = {
    "name": str,
    "kit": str,
    "blocks": int,
    "supply": {"min": float, "max": float},
    "output": {"vset": float, "window_min": float, "window_max": float, "load_max": float,
               "injected": float, "capacitance": float},
    "budget": {"quiescent_max": float, "quiescent_target": float},
    "thresholds": {"low": list, "high": list},
}
BLOCK_NAMES = "abcdefgh"


@dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    blocks: int
    vdd_min: float
    vdd_max: float
    vset: float
    window_min: float
    window_max: float
    load_max: float
    injected: float
    capacitance: float
    quiescent_max: float
    quiescent_target: float
    low: tuple
    high: tuple
    source: str

    @property
    def block_names(self):
        return BLOCK_NAMES[: self.blocks]


def _value(table, key, kind, where):
    if key not in table:
        raise SpecError(f"{where}: missing key '{key}'")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{where}: '{key}' must be a finite number, not {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(f"{where}: '{key}' must be a whole number, not {value!r}")
        return value
    if not isinstance(value, kind):
        raise SpecError(f"{where}: '{key}' must be a {kind.__name__}, not {value!r}")
    return value


def _walk(table, schema, where):
    values = {}
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise SpecError(f"{where}: unknown key '{unknown[0]}'")
    for key, kind in schema.items():
        if isinstance(kind, dict):
            inner = table.get(key)
            if not isinstance(inner, dict):
                raise SpecError(f"{where}: missing table '{key}'")
            for name, value in _walk(inner, kind, f"{where}: {key}").items():
                values[f"{key}.{name}"] = value
        else:
            values[key] = _value(table, key, kind, where)
    return values


def _ratios(values, key, count, where):
    ratios = values[key]
    if len(ratios) != count:
        raise SpecError(f"{where}: '{key}' needs {count} ratios, one a block, not {len(ratios)}")
    checked = []
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
            raise SpecError(f"{where}: '{key}' holds {ratio!r}, not a positive ratio")
        checked.append(float(ratio))
    return tuple(checked)


def parse(data, source="<spec>"):
    values = _walk(data, SCHEMA, source)
    if values["kit"] not in KITS:
        raise SpecError(f"{source}: kit '{values['kit']}' is not supported (only {', '.join(KITS)})")
    blocks = values["blocks"]
    if not 1 <= blocks <= len(BLOCK_NAMES):
        raise SpecError(f"{source}: 'blocks' must lie between 1 and {len(BLOCK_NAMES)}, not {blocks}")
    where = f"{source}: thresholds"
    low = _ratios(values, "thresholds.low", blocks, where)
    high = _ratios(values, "thresholds.high", blocks, where)

    # outer blocks sit further from the set point on both sides
    ordered = list(reversed(low)) + list(high)
    for below, above in zip(ordered, ordered[1:]):
        if not below < above:
            raise SpecError(f"{where}: ratios out of order, V_low,C < ... < V_low,A < V_high,A < ... < V_high,C "
                            f"fails at {below} and {above}")
    spec = Spec(
        name=values["name"], kit=values["kit"], blocks=blocks,
        vdd_min=values["supply.min"], vdd_max=values["supply.max"],
        vset=values["output.vset"], window_min=values["output.window_min"],
        window_max=values["output.window_max"], load_max=values["output.load_max"],
        injected=values["output.injected"], capacitance=values["output.capacitance"],
        quiescent_max=values["budget.quiescent_max"], quiescent_target=values["budget.quiescent_target"],
        low=low, high=high, source=source,
    )
    checks = [
        ("supply.min", spec.vdd_min > 0 and spec.vdd_min <= spec.vdd_max, "must be positive and at most supply.max"),
        ("output.vset", 0 < spec.vset < spec.vdd_min, "must lie between 0 and supply.min"),
        ("output.window_min", spec.window_min < spec.vset < spec.window_max, "window must hold VSET"),
        ("output.load_max", spec.load_max > 0, "must be positive"),
        ("output.injected", spec.injected >= 0, "must not be negative"),
        ("output.capacitance", spec.capacitance > 0, "must be positive"),
        ("budget.quiescent_target", 0 < spec.quiescent_target <= spec.quiescent_max,
         "must be positive and at most budget.quiescent_max"),
        ("thresholds.low", spec.vset * low[0] > spec.window_min, "V_low,A must lie inside the output window"),
        ("thresholds.high", spec.vset * high[0] < spec.window_max, "V_high,A must lie inside the output window"),
    ]
    for key, ok, message in checks:
        if not ok:
            raise SpecError(f"{source}: '{key}' {message}")
    return spec


def load(path):
    return parse(files.read_toml(path, SpecError), str(path))
