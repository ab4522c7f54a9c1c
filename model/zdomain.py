import cmath
import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

CAPACITORS = ("c1", "c2", "c3", "c4", "c5", "c6", "c7", "c8")
VIRTUAL_GROUNDS = ("vg1", "vg2")
OUTPUTS = ("v1", "vo")
LIVE = ("in",) + OUTPUTS

# (left, right) plate of every capacitor in phase 1 and in phase 2
PLATES = {
    "c1": (("in", "vg2"), ("in", "vg2")),
    "c2": (("vg2", "vo"), ("vg2", "vo")),
    "c3": (("vo", "vg1"), ("vo", "vg1")),
    "c4": (("vg1", "v1"), ("vg1", "v1")),
    "c5": (("in", "vg1"), ("gnd", "gnd")),
    "c6": (("vo", "vg1"), ("gnd", "gnd")),
    "c7": (("in", "gnd"), ("gnd", "vg2")),
    "c8": (("v1", "gnd"), ("gnd", "vg2")),
}

UNIT_CIRCLE_TOLERANCE = 1e-6


def node_row(node):
    row = np.zeros(len(LIVE))
    if node in LIVE:
        row[LIVE.index(node)] = 1.0
    return row


def phase_map(caps, phase):
    """Matrix from [in, v1, vo] at the end of the previous phase and the
    input of this phase to [v1, vo] at the end of this phase."""
    previous = 1 - phase
    now = np.zeros((len(VIRTUAL_GROUNDS), len(LIVE)))
    before = np.zeros((len(VIRTUAL_GROUNDS), len(LIVE)))

    # charge on every plate that sits on a virtual ground in this phase
    for row, ground in enumerate(VIRTUAL_GROUNDS):
        for name in CAPACITORS:
            value = float(caps.get(name, 0))
            for side in (0, 1):
                if PLATES[name][phase][side] != ground:
                    continue
                other = PLATES[name][phase][1 - side]
                plate_before = PLATES[name][previous][side]
                other_before = PLATES[name][previous][1 - side]
                now[row] -= value * node_row(other)
                before[row] += value * (node_row(plate_before) - node_row(other_before))

    unknown = now[:, 1:]
    if abs(np.linalg.det(unknown)) < 1e-12:
        raise ValueError(f"phase {phase + 1} leaves v1 or vo undetermined (C2 or C4 absent)")
    return np.linalg.solve(unknown, np.hstack([before, -now[:, :1]]))


def period_map(caps):
    """State [x, v1, vo] at the end of phase 2: s[n] = F s[n-1] + G x[n]."""
    phase1 = phase_map(caps, 0)
    phase2 = phase_map(caps, 1)

    # phase 1 sees the input of the last phase 2 unchanged
    hold = np.zeros((3, 3))
    hold[0, 0] = 1.0
    hold[1:, :] = phase1[:, :3]
    hold[1:, 0] += phase1[:, 3]

    step = np.zeros((3, 3))
    step[1:, :] = phase2[:, :3]
    new_input = np.zeros((3, 1))
    new_input[0, 0] = 1.0
    new_input[1:, 0] = phase2[:, 3]
    return step @ hold, new_input


@dataclass
class Biquad:
    system: signal.StateSpace
    poles: np.ndarray
    f0: float
    q: float
    clock: float

    def gain(self, z):
        a, b, c, d = self.system.A, self.system.B, self.system.C, self.system.D
        size = a.shape[0]
        return complex((c @ np.linalg.solve(z * np.eye(size) - a, b) + d)[0, 0])

    def gain_db(self, z):
        return 20.0 * math.log10(abs(self.gain(z)))

    def zeros(self):
        numerator, _ = signal.ss2tf(self.system.A, self.system.B, self.system.C, self.system.D)
        numerator = numerator[0]

        # rounding leaves leading terms near 1e-17 that would read as huge zeros
        numerator[np.abs(numerator) < 1e-12 * np.max(np.abs(numerator))] = 0.0
        return np.roots(np.trim_zeros(numerator, "f"))

    def notch_hz(self):
        """Frequency of the zero pair on the unit circle, None when there is none."""
        found = [
            zero for zero in self.zeros()
            if abs(abs(zero) - 1.0) < UNIT_CIRCLE_TOLERANCE and zero.imag > UNIT_CIRCLE_TOLERANCE
        ]
        if len(found) != 1:
            return None
        return self.clock * abs(cmath.phase(found[0])) / (2.0 * math.pi)


def pole_pair(matrix):
    eigenvalues = np.linalg.eigvals(matrix)
    order = np.argsort(-np.abs(eigenvalues))
    pair, rest = eigenvalues[order[:2]], eigenvalues[order[2:]]
    if np.any(np.abs(rest) > 1e-9):
        raise ValueError(f"period map has more than two poles: {eigenvalues}")
    return pair


def biquad(caps, clock):
    unknown = set(caps) - set(CAPACITORS)
    if unknown:
        raise ValueError(f"unknown capacitors {sorted(unknown)}")
    f, g = period_map(caps)

    # y[n] = vo at the end of period n, with the state taken one period back
    h = np.array([[0.0, 0.0, 1.0]])
    system = signal.StateSpace(f, g, h @ f, h @ g, dt=1.0 / clock)

    poles = pole_pair(f)
    s = clock * np.log(poles.astype(complex))
    product, total = s[0] * s[1], s[0] + s[1]
    if product.real <= 0 or abs(product.imag) > 1e-9 * abs(product) or abs(total.imag) > 1e-9 * abs(total):
        raise ValueError(f"poles {poles} are not a complex or positive real pair")
    w0 = math.sqrt(product.real)
    return Biquad(system, poles, w0 / (2.0 * math.pi), w0 / -total.real, clock)
