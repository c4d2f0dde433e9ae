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

# the servo, bias and start-up cells, each with its own roles
CELL_ROLES = {
    "servo": {"input": "nfet", "load": "pfet", "tail": "nfet", "driver": "pfet", "cascode": "nfet",
              "cascode_diode": "nfet", "cascode_bias": "pfet", "feedforward": "nfet",
              "drv_capacitor": "pfet", "tap_capacitor": "nfet"},
    "bias": {"copy": "pfet", "diode": "nfet"},
    "startup": {"pull_down": "nfet", "pull_up": "pfet", "switch": "pfet", "release": "nfet",
                "sense": "pfet", "sense_reset": "nfet"},
}
CELL_CAPACITORS = {"servo": ("compensation",), "bias": (), "startup": ()}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_MIN = 1.0                    # capm.1, um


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
class Capacitor:
    role: str
    w: float
    l: float
    units: int

    model = MIM_MODEL


@dataclass(frozen=True)
class Cell:
    name: str
    devices: dict
    capacitors: dict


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
    cells: dict = None
    output_capacitor: "Capacitor" = None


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


def device(role, table, finger_width, where, roles=ROLES):
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table, got {table!r}")
    unknown = set(table) - {"kind", "l", "nf", "w"}
    if unknown:
        raise DesignError(f"{where}: unknown key '{sorted(unknown)[0]}'")
    kind = table.get("kind")
    if kind != roles[role]:
        raise DesignError(f"{where}: 'kind' must be '{roles[role]}', not {kind!r}")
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
    unknown = (set(data) - {"generated", "name", "kit", "finger_width", "vset", "ladder", "block", "output_capacitor"}
               - set(CELL_ROLES))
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

    # a hand record of blocks alone may leave out every cell, but not some of them
    present = [name for name in CELL_ROLES if name in data]
    if present and len(present) != len(CELL_ROLES):
        missing = sorted(set(CELL_ROLES) - set(present))[0]
        raise DesignError(f"{source}: missing key '{missing}'")
    cells = {name: cell(name, data[name], finger_width, f"{source}: {name}") for name in present} or None
    output = data.get("output_capacitor")
    if output is not None:
        output = capacitor("output", output, f"{source}: output_capacitor")
    return Design(str(data["name"]), finger_width, blocks, source, vset, ladder, cells, output)


def capacitor(role, table, where):
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table, got {table!r}")
    unknown = set(table) - {"w", "l", "units"}
    if unknown:
        raise DesignError(f"{where}: unknown key '{sorted(unknown)[0]}'")
    w, l = number(table, "w", where), number(table, "l", where)
    for key, value in (("w", w), ("l", l)):
        if not on_grid(value):
            raise DesignError(f"{where}: {key} = {value} um is off the {GRID} um grid")
        if value < MIM_MIN - 1e-9:
            raise DesignError(f"{where}: {key} = {value} um is below the MIM minimum of {MIM_MIN} um")
    units = table.get("units")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DesignError(f"{where}: 'units' must be a whole number of capacitors, not {units!r}")
    return Capacitor(role, w, l, units)


def cell(name, table, finger_width, where):
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table")
    unknown = set(table) - {"devices", "capacitors"}
    if unknown:
        raise DesignError(f"{where}: unknown key '{sorted(unknown)[0]}'")
    roles = CELL_ROLES[name]
    devices_table = table.get("devices")
    if not isinstance(devices_table, dict):
        raise DesignError(f"{where}: missing key 'devices'")
    for role in roles:
        if role not in devices_table:
            raise DesignError(f"{where}.devices: missing key '{role}'")
    extra = set(devices_table) - set(roles)
    if extra:
        raise DesignError(f"{where}.devices: unknown key '{sorted(extra)[0]}'")
    devices = {role: device(role, devices_table[role], finger_width, f"{where}.devices.{role}", roles) for role in roles}
    capacitors_table = table.get("capacitors", {})
    if not isinstance(capacitors_table, dict):
        raise DesignError(f"{where}: 'capacitors' must be a table")
    for role in CELL_CAPACITORS[name]:
        if role not in capacitors_table:
            raise DesignError(f"{where}.capacitors: missing key '{role}'")
    extra = set(capacitors_table) - set(CELL_CAPACITORS[name])
    if extra:
        raise DesignError(f"{where}.capacitors: unknown key '{sorted(extra)[0]}'")
    capacitors = {role: capacitor(role, capacitors_table[role], f"{where}.capacitors.{role}")
                  for role in CELL_CAPACITORS[name]}
    return Cell(name, devices, capacitors)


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
