import math
from dataclasses import dataclass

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
        magnitude = np.abs(gain)
        if magnitude[0] <= 1:
            raise ValueError("loop gain is below one at the lowest frequency")
        below = np.nonzero(magnitude < 1)[0]
        if len(below) == 0:
            raise ValueError("loop gain never falls below one")
        k = below[0]
        f0, f1 = FREQUENCIES[k - 1], FREQUENCIES[k]
        m0, m1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
        crossing = math.exp(math.log(f0) + (math.log(f1) - math.log(f0)) * m0 / (m0 - m1))
        phase = np.unwrap(np.angle(gain))
        angle = float(np.interp(math.log(crossing), np.log(FREQUENCIES), phase))
        return crossing, 180.0 + math.degrees(angle)
