import numpy as np


class NetworkError(ValueError):
    pass


class Network:
    """Linear small-signal circuit of conductances, capacitors and transconductances, by node name.

    The nodes named in `driven` are sources: the analyses set them and solve for every other node.
    VSS is ground and never appears in the matrices.
    """

    GROUND = "VSS"

    def __init__(self, driven):
        self.driven = list(driven)
        self.nodes = []
        self.conductances = []
        self.capacitors = []
        self.transconductances = []
        self._matrices = None

    def _index(self, node):
        self._matrices = None
        if node == self.GROUND:
            return None
        if node not in self.nodes:
            self.nodes.append(node)
        return node

    def _check(self, value, what):
        if not np.isfinite(value):
            raise NetworkError(f"{what} is {value}")

    def conductance(self, a, b, value):
        self._check(value, f"conductance {a}-{b}")
        self.conductances.append((self._index(a), self._index(b), float(value)))

    def capacitor(self, a, b, value):
        self._check(value, f"capacitor {a}-{b}")
        self.capacitors.append((self._index(a), self._index(b), float(value)))

    def transconductance(self, out, into, plus, minus, value):
        """A current value x (v(plus) - v(minus)) leaves node out and enters node into."""
        self._check(value, f"transconductance {out}-{into}")
        self.transconductances.append((self._index(out), self._index(into), self._index(plus), self._index(minus),
                                       float(value)))

    def mos(self, drain, gate, source, body, gm, gds, gmb, cgs, cgd, cdb=0.0, csb=0.0):
        self.transconductance(drain, source, gate, source, gm)
        self.transconductance(drain, source, body, source, gmb)
        self.conductance(drain, source, gds)
        self.capacitor(gate, source, cgs)
        self.capacitor(gate, drain, cgd)
        self.capacitor(drain, body, cdb)
        self.capacitor(source, body, csb)

    def matrices(self):
        """G and C over every node, in the order of self.nodes."""
        missing = [node for node in self.driven if node not in self.nodes]
        if missing:
            raise NetworkError(f"driven node {missing[0]} touches nothing")
        position = {node: k for k, node in enumerate(self.nodes)}
        size = len(self.nodes)
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        for matrix, items in ((g, self.conductances), (c, self.capacitors)):
            for a, b, value in items:
                for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if x is not None and y is not None:
                        matrix[position[x], position[y]] += sign * value
        for out, into, plus, minus, value in self.transconductances:
            for row, row_sign in ((out, 1), (into, -1)):
                for column, column_sign in ((plus, 1), (minus, -1)):
                    if row is not None and column is not None:
                        g[position[row], position[column]] += row_sign * column_sign * value
        return g, c

    def _split(self, extra=()):
        if self._matrices is None:
            self._matrices = self.matrices()
        g, c = self._matrices
        if extra:
            c = c.copy()
            position = {node: k for k, node in enumerate(self.nodes)}
            for a, b, value in extra:
                for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if x != self.GROUND and y != self.GROUND:
                        c[position[x], position[y]] += sign * value
        free = [k for k, node in enumerate(self.nodes) if node not in self.driven]
        fixed = [self.nodes.index(node) for node in self.driven]
        pick = np.ix_
        return ([self.nodes[k] for k in free], g[pick(free, free)], c[pick(free, free)],
                g[pick(free, fixed)], c[pick(free, fixed)])

    def ac(self, frequencies, drive, extra=()):
        """Node voltages over frequency for the driven nodes at the amplitudes of drive, by node name.

        extra holds capacitors (a, b, farad) on nodes the network has already, added for this run only.
        """
        names, g, c, g_in, c_in = self._split(extra)
        source = np.array([drive.get(node, 0.0) for node in self.driven], dtype=complex)
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)[:, None, None]
        matrix = g[None] + s * c[None]
        right = -(g_in[None] + s * c_in[None]) @ source
        solved = np.linalg.solve(matrix, right[..., None])[..., 0]
        return {name: solved[:, k] for k, name in enumerate(names)}

    def transient(self, step, count, drive, extra=()):
        """Backward Euler from rest, each driven node following drive[node](times) over an array of times;
        every node by name."""
        names, g, c, g_in, c_in = self._split(extra)
        times = np.arange(count + 1) * step
        sources = np.stack([drive[node](times) if node in drive else np.zeros_like(times) for node in self.driven],
                           axis=1)
        inverse = np.linalg.inv(g + c / step)
        state = np.zeros(len(names))
        found = np.zeros((count + 1, len(names)))
        for k in range(1, count + 1):
            right = c @ state / step - g_in @ sources[k] - c_in @ (sources[k] - sources[k - 1]) / step
            state = inverse @ right
            found[k] = state
        return times, {name: found[:, k] for k, name in enumerate(names)}
