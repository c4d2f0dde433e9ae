import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import files
from .kit import GRID, MIN_L, MIN_W, MODELS

KITS = ("sky130",)
MAX_L = 100.0

ROLES = {
    "bias_diode": "nfet",
    "charge_input": "nfet",
    "charge_load": "pfet",
    "charge_tail": "nfet",
    "charge_compensation": "nfet",
    "discharge_input": "nfet",
    "discharge_load": "pfet",
    "discharge_mirror": "nfet",
    "discharge_tail": "nfet",
    "discharge_adapt": "nfet",
    "clamp_diode": "pfet",
    "clamp": "pfet",
    "clamp_bias": "nfet",
    "pass_n": "nfet",
    "pass_p": "pfet",
    "compensation": "pfet",
}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    role: str
    kind: str
    w: float
    l: float
    nf: int

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def total_width(self):
        return self.w * self.nf


@dataclass(frozen=True)
class Block:
    name: str
    vlow: float
    vhigh: float
    bias_na: float
    devices: dict


@dataclass(frozen=True)
class Design:
    name: str
    finger_width: float
    blocks: dict
    source: str
    vset: float = None
    ladder: dict = None


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def number(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{where}: '{key}' must be finite, not {value!r}")
    return float(value)


def check_size(kind, w, l, where):
    if not on_grid(w):
        raise DesignError(f"{where}: w = {w} um is off the {GRID} um grid")
    if not on_grid(l):
        raise DesignError(f"{where}: l = {l} um is off the {GRID} um grid")
    if w < MIN_W[kind] - 1e-9:
        raise DesignError(f"{where}: w = {w} um is below the {kind} minimum of {MIN_W[kind]} um")
    if l < MIN_L[kind] - 1e-9:
        raise DesignError(f"{where}: l = {l} um is below the {kind} minimum of {MIN_L[kind]} um")
    if l > MAX_L:
        raise DesignError(f"{where}: l = {l} um is above {MAX_L} um")


def device(role, table, finger_width, where):
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table, got {table!r}")
    unknown = set(table) - {"kind", "l", "nf", "w"}
    if unknown:
        raise DesignError(f"{where}: unknown key '{sorted(unknown)[0]}'")
    kind = table.get("kind")
    if kind != ROLES[role]:
        raise DesignError(f"{where}: 'kind' must be '{ROLES[role]}', not {kind!r}")
    l = number(table, "l", where)
    nf = table.get("nf")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise DesignError(f"{where}: 'nf' must be a whole number of fingers, not {nf!r}")
    w = number(table, "w", where) if "w" in table else finger_width
    check_size(kind, w, l, where)
    return Device(role, kind, w, l, nf)


def parse(data, source="<design>"):
    if not isinstance(data, dict):
        raise DesignError(f"{source}: not a table")
    for key in ("name", "kit", "finger_width", "block"):
        if key not in data:
            raise DesignError(f"{source}: missing key '{key}'")
    if data["kit"] not in KITS:
        raise DesignError(f"{source}: kit '{data['kit']}' is not supported (only {', '.join(KITS)})")
    unknown = set(data) - {"generated", "name", "kit", "finger_width", "vset", "ladder", "block"}
    if unknown:
        raise DesignError(f"{source}: unknown key '{sorted(unknown)[0]}'")
    finger_width = number(data, "finger_width", source)
    blocks = {}
    for name, table in data["block"].items():
        where = f"{source}: block.{name}"
        if not isinstance(table, dict):
            raise DesignError(f"{where}: expected a table")
        unknown = set(table) - {"vlow", "vhigh", "bias_na", "devices"}
        if unknown:
            raise DesignError(f"{where}: unknown key '{sorted(unknown)[0]}'")
        vlow = number(table, "vlow", where)
        vhigh = number(table, "vhigh", where)
        if not vlow < vhigh:
            raise DesignError(f"{where}: vlow {vlow} V must lie below vhigh {vhigh} V")
        bias_na = number(table, "bias_na", where)
        devices_table = table.get("devices")
        if not isinstance(devices_table, dict):
            raise DesignError(f"{where}: missing key 'devices'")
        devices = {}
        for role in ROLES:
            if role not in devices_table:
                raise DesignError(f"{where}.devices: missing key '{role}'")
            devices[role] = device(role, devices_table[role], finger_width, f"{where}.devices.{role}")
        extra = set(devices_table) - set(ROLES)
        if extra:
            raise DesignError(f"{where}.devices: unknown key '{sorted(extra)[0]}'")
        blocks[name] = Block(name, vlow, vhigh, bias_na, devices)
    # the sized ladder travels with the blocks; a hand record may leave both out
    if ("ladder" in data) != ("vset" in data):
        raise DesignError(f"{source}: 'ladder' and 'vset' come together")
    ladder = data.get("ladder")
    if ladder is not None and not isinstance(ladder, dict):
        raise DesignError(f"{source}: 'ladder' must be a table")
    vset = number(data, "vset", source) if "vset" in data else None
    return Design(str(data["name"]), finger_width, blocks, source, vset, ladder)


def load(path):
    path = Path(path)
    if path.suffix == ".json":
        try:
            text = path.read_text()
        except OSError as error:
            raise DesignError(f"{path}: cannot read ({error.strerror})") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise DesignError(f"{path}: not valid JSON ({error})") from None
        return parse(data, str(path))
    return parse(files.read_toml(path, DesignError), str(path))
