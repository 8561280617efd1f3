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

    def phase_step(self, step, cycles, period=4e-9, charge=None, substeps=400):
        """Phase error at each reference edge after a reference phase step.

        The loop starts locked with the filter at rest, and the first feedback
        edge comes `step` after its reference edge (positive: feedback lags).
        `charge` maps an error (s) to the charge (C) that each side receives in
        that cycle; without it the pump gives icp times the error. The charge
        goes in as soon as both edges of a cycle have passed.
        """
        if cycles < 1 or substeps < 10 or not abs(step) < period / 2:
            raise ValueError("phase step needs a cycle, ten substeps and a step under half a period")
        charge = charge or (lambda error: self.icp * error)
        f_lock = self.n / period
        dt = period / substeps
        total = self.c1 + self.c2
        decay = math.exp(-dt * total / (self.r * self.c1 * self.c2))

        # differential filter as its total charge and the voltage across R
        held = 0.0
        across = 0.0
        vd = 0.0
        phase = -f_lock * step
        t = 0.0
        fb = []
        errors = []
        limit = (cycles + 2) * substeps
        for _ in range(limit):
            if len(errors) == cycles:
                break

            # advance the oscillator and find the next feedback edge
            f = f_lock + self.kvco * vd
            edge = (len(fb) + 1) * self.n
            if phase + f * dt >= edge:
                fb.append(t + (edge - phase) / f)
            phase += f * dt
            t += dt

            # relax the filter, then add the charge of a finished cycle
            across *= decay
            k = len(errors) + 1
            if len(fb) >= k and t >= k * period:
                error = fb[k - 1] - k * period
                errors.append(error)
                q = 2 * charge(error)
                held += q
                across += q / self.c2
            vd = (held + self.c1 * across) / total
        if len(errors) < cycles:
            raise ValueError("the phase step lost its feedback edges")
        return np.arange(1, cycles + 1) * period, np.array(errors)
