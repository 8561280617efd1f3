"""Clock jitter against an ideal clock"""

import math

import numpy as np

from leyrelock.measure import MeasureError, _series

MIN_EDGES = 16
PERIOD_TOLERANCE = 0.25
RIPPLE_FLOOR = 1e-6


def _clock_edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < MIN_EDGES:
        raise MeasureError(f"{edges.size} edges, at least {MIN_EDGES} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("an edge time is not a finite number")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edge times do not rise")

    # Refuse a missing, doubled or swapped edge, which an ideal clock cannot absorb
    nominal = np.median(periods)
    if np.any(np.abs(periods / nominal - 1) > PERIOD_TOLERANCE):
        worst = periods[np.argmax(np.abs(periods / nominal - 1))]
        raise MeasureError(f"a period of {worst:.4e} s against a median of {nominal:.4e} s")
    return edges


def ideal_clock(edges):
    """Start and period of the ideal clock fitted to the edges by least squares."""
    edges = _clock_edges(edges)
    index = np.arange(edges.size)
    period, start = np.polyfit(index, edges, 1)
    return float(start), float(period)


def time_interval_error(edges):
    """Each edge minus its ideal edge, positive when the edge is late."""
    edges = _clock_edges(edges)
    start, period = ideal_clock(edges)
    return edges - (start + period * np.arange(edges.size))


def peak_to_peak(edges):
    """Peak-to-peak time-interval error of a run of rising edges."""
    error = time_interval_error(edges)
    return float(error.max() - error.min())


def supply_sensitivity(edges, t, v, f_ripple):
    """Frequency change per volt of supply, from a clock under sinusoidal ripple.

    The frequency of each period and the supply are both reduced to their
    component at f_ripple. The magnitude of the ratio is returned, signed
    by its real part, so a clock that speeds up with the supply reads
    positive.
    """
    edges = _clock_edges(edges)
    if f_ripple <= 0:
        raise MeasureError("ripple frequency must be positive")

    # Take the whole ripple cycles that the period midpoints span
    middle = 0.5 * (edges[1:] + edges[:-1])
    cycles = math.floor((middle[-1] - middle[0]) * f_ripple)
    if cycles < 1:
        raise MeasureError("the edges cover less than one ripple cycle")
    t0 = middle[0]
    t1 = t0 + cycles / f_ripple
    t, v = _series(t, v)
    if not (t[0] <= t0 and t1 <= t[-1]):
        raise MeasureError("the supply waveform does not span the edges")

    # Reduce each period's frequency, read at its midpoint, and the supply to phasors
    frequency = 1 / np.diff(edges)
    grid = np.linspace(t0, t1, max(2048, 64 * cycles), endpoint=False)
    carrier = np.exp(-2j * np.pi * f_ripple * grid)
    frequency_phasor = np.mean(np.interp(grid, middle, frequency) * carrier)
    supply_phasor = np.mean(np.interp(grid, t, v) * carrier)
    if abs(supply_phasor) < RIPPLE_FLOOR:
        raise MeasureError("the supply carries no ripple")
    ratio = frequency_phasor / supply_phasor
    return float(math.copysign(abs(ratio), ratio.real))
