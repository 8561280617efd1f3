"""Linear model of the charge-pump loop"""

import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Loop:
    """Differential pump into a filter on each side, tuning by vd = vcp - vcn.

    icp is the current into each side (A), kvco the oscillator gain against
    the differential control (Hz/V), r, c1, c2 the filter of one side, n the
    divide ratio and latency the loop delay (s).
    """

    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    n: int
    latency: float = 0.0

    def impedance(self, s):
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2 + s * self.r * self.c1 * self.c2))

    def open_loop(self, f):
        """Loop gain at frequency f (Hz), delay included."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        # Each side sees icp for the phase error's share of a cycle, so vd moves by 2 icp Z
        gain = 2 * self.icp / (2 * np.pi) * self.impedance(s) * 2 * np.pi * self.kvco / (s * self.n)
        return gain * np.exp(-s * self.latency)

    def crossover(self):
        """Frequency at which the loop gain falls to one."""
        low, high = 1e3, 1e10
        for _ in range(200):
            mid = math.sqrt(low * high)
            if abs(self.open_loop(mid)) > 1:
                low = mid
            else:
                high = mid
        return math.sqrt(low * high)

    def phase_margin(self):
        fc = self.crossover()
        return 180 + math.degrees(np.angle(self.open_loop(fc)))

    def poles(self):
        """Closed-loop poles without the delay, in rad/s."""
        a3 = self.n * self.r * self.c1 * self.c2
        a2 = self.n * (self.c1 + self.c2)
        a1 = 2 * self.icp * self.kvco * self.r * self.c1
        a0 = 2 * self.icp * self.kvco
        return np.roots([a3, a2, a1, a0])

    def slowest_time_constant(self):
        return 1 / min(-p.real for p in self.poles())
