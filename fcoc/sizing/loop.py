import math
from dataclasses import dataclass, fields

import numpy as np

FREQUENCIES = np.logspace(0, 9, 721)


@dataclass(frozen=True)
class FollowerLoop:
    """Comparator driving the gate of a source follower into the output capacitor.

    gm is the transconductance of one input device, so the five-transistor stage
    gives gm / 2 directly and gm / 2 through its mirror.
    """

    gm: float
    output_conductance: float
    mirror_gm: float
    mirror_capacitance: float
    gate_ground: float
    gate_source: float
    follower_gm: float
    follower_gds: float
    load_capacitance: float

    def gain(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        mirror = 1 / (1 + s * self.mirror_capacitance / self.mirror_gm)
        drive = self.gm / 2 * (1 + mirror)

        # gate node and output node, the follower's source tied to its body
        a11 = self.output_conductance + s * (self.gate_ground + self.gate_source)
        a12 = -s * self.gate_source
        a21 = -(self.follower_gm + s * self.gate_source)
        a22 = self.follower_gm + self.follower_gds + s * (self.gate_source + self.load_capacitance)
        determinant = a11 * a22 - a12 * a21
        gate = -drive * a22 / determinant
        output = -a21 * gate / a22
        return -output

    def margin(self):
        """Crossover frequency and phase margin in degrees; no crossover is an error."""
        gain = self.gain(FREQUENCIES)
        return crossing(np.abs(gain), np.unwrap(np.angle(gain)))

    def margins(self):
        """Margin of each loop of a batch whose figures are arrays, in the order of their broadcast shape.

        Each comes out as margin() gives it, to the bit. About 128 loops are taken at a time, as
        the whole batch at once ran slower, and the parts of the gain that do not change along
        the other axes are worked out once. Only the first unity crossing is read, so the gain
        is worked out up to a little past the crossings of the loops before; a chunk with a loop
        that does not cross by then is worked out over every frequency.
        """
        figures = {field.name: np.atleast_1d(np.asarray(getattr(self, field.name), dtype=float)) for field in fields(self)}
        shape = np.broadcast_shapes(*(figure.shape for figure in figures.values()))
        found = np.empty(shape, dtype=object)
        reach = len(FREQUENCIES)
        step = max(1, 128 // math.prod(shape[:-1]))
        for start in range(0, shape[-1], step):
            chunk = FollowerLoop(**{name: (figure[..., start:start + step] if figure.shape[-1] > 1 else figure)[..., None]
                                    for name, figure in figures.items()})
            for frequencies in (FREQUENCIES[:reach], FREQUENCIES):
                gain = chunk.gain(frequencies)
                gain = np.broadcast_to(gain, shape[:-1] + gain.shape[-2:]).reshape(-1, len(frequencies))
                magnitude = np.abs(gain)
                below = magnitude < 1
                first = np.argmax(below, axis=1)
                crossed = below[np.arange(len(gain)), first]
                if np.all((magnitude[:, 0] <= 1) | (crossed & (first < reach - 2))):
                    break
                reach = len(FREQUENCIES)
            if crossed.any():
                reach = min(len(FREQUENCIES), int(first[crossed].max()) + 8)
            rows = crossings(gain, magnitude, below, first)
            found[..., start:start + step] = np.reshape(np.array(rows, dtype=object), shape[:-1] + (-1,))
        return found.ravel().tolist()


@dataclass(frozen=True)
class Found:
    """Margin of one loop of a batch, or why it has none, read as FollowerLoop.margin reads."""

    frequency: float = math.nan
    degrees: float = math.nan
    problem: str = ""

    def margin(self):
        if self.problem:
            raise ValueError(self.problem)
        return self.frequency, self.degrees


def crossing(magnitude, phase, frequencies=FREQUENCIES):
    """First unity crossing of a loop gain over frequencies and the phase margin there."""
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError("loop gain never falls below one")
    k = below[0]
    frequency = crossover(magnitude[k - 1], magnitude[k], frequencies[k - 1], frequencies[k])
    angle = float(np.interp(math.log(frequency), np.log(frequencies), phase))
    return frequency, 180.0 + math.degrees(angle)


def crossover(above, under, f0, f1):
    """Frequency between f0 and f1 where the gain, above one at f0 and under one at f1, is one (log-log)."""
    m0, m1 = math.log(above), math.log(under)
    return math.exp(math.log(f0) + (math.log(f1) - math.log(f0)) * m0 / (m0 - m1))


def crossings(gain, magnitude, below, index):
    """crossing() of each row of gain, as Found, with its steps taken on every row at once.

    magnitude is abs(gain), below where it is under one and index the first such column.
    """
    rows = np.arange(len(gain))
    weak = (magnitude[:, 0] <= 1).tolist()
    never = (~below[rows, index]).tolist()
    previous, after = magnitude[rows, index - 1].tolist(), magnitude[rows, index].tolist()
    lower, upper = FREQUENCIES[index - 1].tolist(), FREQUENCIES[index].tolist()
    frequencies, points = [], []
    for above, under, f0, f1, short, flat in zip(previous, after, lower, upper, weak, never):
        frequency = math.nan if short or flat else crossover(above, under, f0, f1)
        frequencies.append(frequency)
        points.append(0.0 if short or flat else math.log(frequency))

    # np.interp over the unwrapped phase, which is needed at two points a row only
    grid = np.log(FREQUENCIES)
    last = len(grid) - 1
    x = np.array(points)
    place = np.searchsorted(grid, x, side="right") - 1
    left = np.minimum(np.maximum(place, 0), last - 1)
    phase = unwrapped(np.angle(gain[:, :left.max() + 2]), np.stack([left, left + 1], axis=1))
    slope = (phase[:, 1] - phase[:, 0]) / (grid[left + 1] - grid[left])
    angle = slope * (x - grid[left]) + phase[:, 0]
    angle = np.where(grid[left] == x, phase[:, 0], angle)
    angle = np.where(place < 0, phase[:, 0], angle)
    angle = np.where(place >= last, phase[:, 1], angle)

    found = []
    for frequency, value, short, flat in zip(frequencies, angle.tolist(), weak, never):
        if short:
            found.append(Found(problem="loop gain is below one at the lowest frequency"))
        elif flat:
            found.append(Found(problem="loop gain never falls below one"))
        else:
            found.append(Found(frequency, 180.0 + math.degrees(value)))
    return found


def unwrapped(phase, columns):
    """np.unwrap(phase) along each row, read at columns only.

    A step of less than pi needs no correction and adds zero to the running sum, so only the
    larger steps are worked out, with np.unwrap's own operations.
    """
    step = np.diff(phase, axis=1)
    jumps = ~(np.abs(step) < math.pi)
    correction = np.zeros_like(step)
    jump = step[jumps]
    period = 2 * np.pi
    half = period / 2
    wrapped = np.mod(jump + half, period) - half
    wrapped = np.where((wrapped == -half) & (jump > 0), half, wrapped)
    correction[jumps] = wrapped - jump
    total = np.concatenate([np.zeros((len(phase), 1)), np.cumsum(correction, axis=1)], axis=1)
    rows = np.arange(len(phase))[:, None]
    return np.where(columns > 0, phase[rows, columns] + total[rows, columns], phase[rows, columns])
