"""Linear loop model and the loop bench's readings"""

import math
from dataclasses import dataclass

import numpy as np

from leyrelock.measure import MeasureError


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


def find_band(frequency_at, target, bands=32):
    """Lowest band whose frequency reaches target, and every reading taken, by band.

    The bands are bisected until the target lies between two readings, and then
    the next band is interpolated between them, which usually ends the search a
    band sooner. For bands whose frequency rises with the code the answer is the
    bisection's. When no band reaches the target, the top band is returned
    without a reading of its own.
    """
    if bands < 1:
        raise MeasureError("the search needs at least one band")
    readings = {}
    low, high = 0, bands - 1
    while low < high:
        # Interpolate once the target is bracketed, else bisect
        band = (low + high) // 2
        if low - 1 in readings and high in readings and readings[high] > readings[low - 1]:
            below, above = readings[low - 1], readings[high]
            estimate = low - 1 + (target - below) / (above - below) * (high - low + 1)
            band = min(max(math.ceil(estimate), low), high - 1)
        try:
            frequency = float(frequency_at(band))
        except (TypeError, ValueError) as error:
            raise MeasureError(f"band {band} gave no frequency ({error})") from error
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"band {band} gave no frequency ({frequency})")
        readings[band] = frequency
        if frequency < target:
            low = band + 1
        else:
            high = band
    return low, readings


def oscillator_fit(controls, frequencies, target):
    """Gain (Hz/V) across the controls either side of zero, and the control that gives target.

    The gain is the secant between the two controls nearest zero, and the
    control is taken along it from the frequency at zero.
    """
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.ndim != 1 or controls.shape != frequencies.shape:
        raise MeasureError("one frequency is needed for each control")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("a control or frequency is not a finite number")
    zero = np.nonzero(controls == 0)[0]
    below = np.nonzero(controls < 0)[0]
    above = np.nonzero(controls > 0)[0]
    if zero.size != 1 or below.size == 0 or above.size == 0:
        raise MeasureError("the fit needs a reading at zero control and one on each side")
    low = below[np.argmax(controls[below])]
    high = above[np.argmin(controls[above])]
    kvco = (frequencies[high] - frequencies[low]) / (controls[high] - controls[low])
    if not kvco > 0:
        raise MeasureError(f"the frequency does not rise with the control ({kvco:.4g} Hz/V)")
    return float(kvco), float((target - frequencies[zero[0]]) / kvco)


def clock_to_feedback(clock_edges, feedback_edge):
    """Index of the last divider clock edge before a feedback edge, and the delay between them."""
    clock = np.asarray(clock_edges, dtype=float)
    if clock.ndim != 1 or not np.all(np.isfinite(clock)) or np.any(np.diff(clock) <= 0):
        raise MeasureError("the divider clock edges must be finite and rising")
    if not math.isfinite(feedback_edge):
        raise MeasureError(f"feedback edge {feedback_edge} is not a finite time")
    before = np.nonzero(clock < feedback_edge)[0]
    if before.size == 0:
        raise MeasureError("no divider clock edge before the feedback edge")
    return int(before[-1]), float(feedback_edge - clock[before[-1]])


def next_feedback_edge(clock_edges, feedback_edge, ratio):
    """Time of the feedback edge that follows ratio divider clock edges after feedback_edge.

    Clock edges that have not come yet are extrapolated at the mean of the last
    ratio clock periods, one whole divider cycle, because the divider's load
    modulates the ring's period over that cycle.
    """
    if not (isinstance(ratio, int) and ratio >= 2):
        raise MeasureError(f"divide ratio {ratio!r} is not an integer of 2 or more")
    index, delay = clock_to_feedback(clock_edges, feedback_edge)
    clock = np.asarray(clock_edges, dtype=float)
    target = index + ratio
    last = clock.size - 1
    if target <= last:
        return float(clock[target] + delay)
    if last < ratio:
        raise MeasureError(f"{last} divider clock periods read, {ratio} needed to extrapolate")
    period = (clock[last] - clock[last - ratio]) / ratio
    return float(clock[last] + (target - last) * period + delay)
