import math
from dataclasses import dataclass

from ..kit import GRID, LADDER_WIDTH

# sky130_fd_pr__res_xhigh_po, from the kit's model file
SHEET = 2000.0
LENGTH_OFFSET = 0.0592
WIDTH_OFFSET = 0.056
HEAD = 188.2
HEAD_WIDTH = 1.41
CROWDING = 0.0672
TNOM = 25.0
HEAD_TC = (-4.3e-4, -1.3e-5)
BODY_TC2 = 2.7e-6

# resistor corners: sheet and head resistance factors
CORNERS = {"nom": (1.0, 1.0), "high": (1.15, 1.125), "low": (0.85, 0.875)}

MAX_BAR = 40.0
MIN_BAR = 2.0


class LadderError(ValueError):
    pass


def effective_width(width):
    return width - WIDTH_OFFSET - CROWDING * max(0.69 - width, 0.0)


def head(width, corner="nom", temperature=TNOM):
    factor = CORNERS[corner][1]
    dt = temperature - TNOM
    return HEAD / (effective_width(width) + HEAD_WIDTH) * factor * (1 + HEAD_TC[0] * dt + HEAD_TC[1] * dt * dt)


def bar(length, width=LADDER_WIDTH, corner="nom", temperature=TNOM):
    """Resistance of one bar between its contacts, heads included."""
    sheet = SHEET * CORNERS[corner][0]
    dt = temperature - TNOM
    tc1 = -1.47e-3 - 5e-7 * sheet
    body = sheet * (length - LENGTH_OFFSET) / effective_width(width) * (1 + tc1 * dt + BODY_TC2 * dt * dt)
    return body + 2 * head(width, corner, temperature)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Section:
    bottom: str
    top: str
    bars: int
    length: float
    target: float

    def resistance(self, corner="nom", temperature=TNOM):
        return self.bars * bar(self.length, LADDER_WIDTH, corner, temperature)


@dataclass(frozen=True)
class Ladder:
    taps: tuple          # tap names from the bottom up
    sections: tuple      # section k runs from tap k-1 (VSS for k = 0) to tap k
    current: float
    vset: float

    def resistance(self, corner="nom", temperature=TNOM):
        return sum(section.resistance(corner, temperature) for section in self.sections)

    def tap_voltages(self, corner="nom", temperature=TNOM):
        """Tap voltages with the servo tap held at VSET."""
        cumulative = []
        total = 0.0
        for section in self.sections:
            total += section.resistance(corner, temperature)
            cumulative.append(total)
        servo = cumulative[self.taps.index("servo")]
        return {tap: self.vset * value / servo for tap, value in zip(self.taps, cumulative)}

    def ladder_current(self, corner="nom", temperature=TNOM):
        below = 0.0
        for tap, section in zip(self.taps, self.sections):
            below += section.resistance(corner, temperature)
            if tap == "servo":
                return self.vset / below
        raise LadderError("ladder has no servo tap")


def size(thresholds, vset, current, width=LADDER_WIDTH):
    """Sections from the sorted threshold ratios. thresholds maps tap name to ratio."""
    if current <= 0 or vset <= 0:
        raise LadderError("ladder current and VSET must be positive")
    named = dict(thresholds)
    if "servo" in named:
        raise LadderError("'servo' is the ratio-1 tap and cannot be a threshold name")
    named["servo"] = 1.0
    order = sorted(named.items(), key=lambda item: item[1])
    ratios = [ratio for _, ratio in order]
    if any(b - a <= 1e-9 for a, b in zip(ratios, ratios[1:])):
        raise LadderError(f"two taps share a ratio: {order}")
    if ratios[0] <= 0:
        raise LadderError("every ratio must be positive")

    unit = vset / current
    sections = []
    below = "VSS"
    previous = 0.0
    for name, ratio in order:
        target = (ratio - previous) * unit
        bars = max(1, math.ceil(target / bar(MAX_BAR, width)))
        length = snap((target / bars - 2 * head(width)) * effective_width(width) / (SHEET) + LENGTH_OFFSET)
        if length < MIN_BAR:
            raise LadderError(f"section {below} to {name} needs bars of {length} um, below {MIN_BAR} um; "
                              f"lower the ladder current or space the thresholds wider")
        sections.append(Section(below, name, bars, length, target))
        below, previous = name, ratio
    return Ladder(tuple(name for name, _ in order), tuple(sections), current, vset)


def from_json(data, vset):
    sections = tuple(Section(s["bottom"], s["top"], s["bars"], s["length"], s["target_ohm"]) for s in data["sections"])
    taps = tuple(data["taps"])
    return Ladder(taps, sections, data["current"], vset)
