"""Loop measurements: edges, phase error, settling, spur and power"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} against {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not a finite number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def edges(t, v, level, rising=True):
    """Times at which v crosses level, interpolated linearly between samples."""
    t, v = _series(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(times):
    """Mean frequency of a run of edge times."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasureError("fewer than two edges")
    return (times.size - 1) / (times[-1] - times[0])


def phase_errors(ref, fb, window=None):
    """Feedback edge minus its reference edge, for each reference edge.

    Each reference edge is paired with the nearest feedback edge, so a
    positive error means that the feedback lags. Reference edges with no
    feedback edge within half a reference period are an error: the loop
    has slipped or the divider has stopped.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("too few reference or feedback edges")
    period = np.median(np.diff(ref))
    if window is not None:
        ref = ref[(ref >= window[0]) & (ref <= window[1])]
    nearest = np.searchsorted(fb, ref)
    errors = []
    for k, tr in enumerate(ref):
        candidates = [fb[j] for j in (nearest[k] - 1, nearest[k]) if 0 <= j < fb.size]
        if not candidates:
            raise MeasureError(f"no feedback edge near the reference edge at {tr:.4e} s")
        tf = min(candidates, key=lambda x: abs(x - tr))
        if abs(tf - tr) > period / 2:
            raise MeasureError(f"no feedback edge within half a period of {tr:.4e} s")
        errors.append(tf - tr)
    return ref, np.array(errors)


def drift(errors, cycles=10):
    """Slope of the last cycles of phase error, in seconds a cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles or cycles < 3:
        raise MeasureError(f"{errors.size} cycles of phase error, {cycles} needed")
    tail = errors[-cycles:]
    slope, _ = np.polyfit(np.arange(cycles), tail, 1)
    return float(slope)


def static_phase_error(errors, cycles=10):
    """Mean of the last cycles of phase error (signed)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles of phase error, {cycles} needed")
    return float(np.mean(errors[-cycles:]))


# Time constants of the tail fit, in cycles, as a share of the fit's window at the slow end
TAIL_TAU_MIN = 1.0
TAIL_TAU_SPAN = 10.0
TAIL_MIN_CYCLES = 12


def _tail_lstsq(y, tau):
    """Least-squares final value and amplitude of y_k = final + amplitude exp(-k/tau), and the rms residual."""
    k = np.arange(y.size)
    basis = np.column_stack([np.ones(y.size), np.exp(-k / tau)])
    (final, amplitude), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(final), float(amplitude), float(np.sqrt(np.mean((basis @ (final, amplitude) - y) ** 2)))


def tail_fit(errors, cycles):
    """Settled phase error from the last cycles: a fit of final + amplitude exp(-k/tau).

    Returns the final value (s), the tail still left at the last cycle (s), tau in cycles
    and the rms residual (s). tau is searched from TAIL_TAU_MIN to TAIL_TAU_SPAN times the
    window; a tail whose best tau lies at the slow end drifts too slowly to be resolved in
    the window, and fails. A flat tail fits any tau equally and reads its mean.
    """
    errors = np.asarray(errors, dtype=float)
    cycles = int(cycles)
    if errors.ndim != 1 or cycles < TAIL_MIN_CYCLES or errors.size < cycles:
        raise MeasureError(f"a tail fit needs at least {max(cycles, TAIL_MIN_CYCLES)} cycles of phase error, "
                           f"not {errors.size}")
    y = errors[-cycles:]
    if not np.all(np.isfinite(y)):
        raise MeasureError("the phase-error tail holds a value that is not finite")
    # Fit in picoseconds, so the residual comparisons are well scaled
    scale = 1e12
    grid = np.geomspace(TAIL_TAU_MIN, TAIL_TAU_SPAN * cycles, 400)
    fits = [_tail_lstsq(scale * y, tau) for tau in grid]
    best = int(np.argmin([fit[2] for fit in fits]))
    if best == grid.size - 1:
        raise MeasureError(f"the tail's time constant is beyond {TAIL_TAU_SPAN * cycles:.0f} cycles, "
                           "too slow to resolve in the fit window")
    # Refine between the neighbours of the best grid point
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(40):
        a, b = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if _tail_lstsq(scale * y, a)[2] <= _tail_lstsq(scale * y, b)[2]:
            high = b
        else:
            low = a
    tau = 0.5 * (low + high)
    final, amplitude, residual = _tail_lstsq(scale * y, tau)
    if residual > fits[best][2]:
        tau = float(grid[best])
        final, amplitude, residual = fits[best]
    left = amplitude * math.exp(-(cycles - 1) / tau)
    return final / scale, left / scale, float(tau), residual / scale


def settling_time(times, errors, band):
    """First time after which every |error| stays within band."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise MeasureError("settling needs one error for each time")
    outside = np.nonzero(np.abs(errors) >= band)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == errors.size - 1:
        return math.inf
    return float(times[outside[-1] + 1])


def tone(t, v, f, t0, t1):
    """Peak amplitude of the component of v at frequency f over [t0, t1].

    The window should hold a whole number of periods. The signal is
    resampled on a uniform grid because ngspice steps are not uniform.
    """
    t, v = _series(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:.4e} to {t1:.4e} s lies outside the run")
    count = max(2048, int(64 * (t1 - t0) * f))
    grid = np.linspace(t0, t1, count, endpoint=False)
    samples = np.interp(grid, t, v)
    phasor = np.mean(samples * np.exp(-2j * np.pi * f * grid))
    return 2 * abs(phasor)


def spur_dbc(t, vd, f_ref, kvco, t0, t1):
    """Reference spur from the control ripple, in dBc.

    A ripple of peak A at f_ref on a control of gain kvco (Hz/V) is
    narrow-band FM of index beta = kvco * A / f_ref, whose first sidebands
    lie beta / 2 below the carrier.
    """
    if kvco <= 0 or f_ref <= 0:
        raise MeasureError("oscillator gain and reference frequency must be positive")
    return sideband_dbc(tone(t, vd, f_ref, t0, t1), kvco, f_ref)


def sideband_dbc(amplitude, kvco, f_ref):
    """First FM sideband of a control ripple of peak amplitude (V) at f_ref, in dBc."""
    if kvco <= 0 or f_ref <= 0:
        raise MeasureError("oscillator gain and reference frequency must be positive")
    if not (math.isfinite(amplitude) and amplitude >= 0):
        raise MeasureError(f"ripple amplitude {amplitude!r} is not a finite magnitude")
    beta = kvco * amplitude / f_ref
    return -math.inf if beta == 0 else 20 * math.log10(beta / 2)


def filter_charge(t, vd, r, c1, c2):
    """Differential charge held by the loop filter, c2 * vd + c1 * v(zero), from vd alone.

    The zero node starts at vd, as it does after an operating point with the outputs set,
    and follows vd through r into c1 with vd taken as linear across each time step.
    """
    t, vd = _series(t, vd)
    if min(r, c1, c2) <= 0:
        raise MeasureError("filter values must be positive")
    tau = r * c1
    zero = np.empty_like(vd)
    zero[0] = vd[0]
    steps = np.diff(t)
    decay = np.exp(-steps / tau)
    slopes = np.divide(np.diff(vd), steps, out=np.zeros_like(steps), where=steps > 0)
    for i in range(1, t.size):
        zero[i] = vd[i] + (zero[i - 1] - vd[i - 1]) * decay[i - 1] - slopes[i - 1] * tau * (1 - decay[i - 1])
    return c2 * vd + c1 * zero


def cycle_tones(t, v, f, centres):
    """Complex peak amplitude of v at f over one period around each centre, on one time origin."""
    t, v = _series(t, v)
    period = 1 / f
    tones = []
    for centre in np.asarray(centres, dtype=float):
        if not (t[0] <= centre - period / 2 and centre + period / 2 <= t[-1]):
            raise MeasureError(f"the period around {centre:.4e} s lies outside the run")
        grid = np.linspace(centre - period / 2, centre + period / 2, 1024, endpoint=False)
        tones.append(2 * np.mean(np.interp(grid, t, v) * np.exp(-2j * np.pi * f * grid)))
    return np.array(tones)


# least spread of the phase error over the cycles that locates the charge balance
BALANCE_SPREAD = 0.2e-12


def balance_point(errors, charges, tones):
    """Error at which a cycle puts no net charge into the filter, and the tone there.

    Each cycle's net charge and control tone are fitted as straight lines in its phase
    error; the charge line's zero is the error at which the loop stays, and the tone line
    read there is the ripple of the settled loop. Returns the error, the complex tone,
    the charge slope (C/s) and the charge fit's rms residual (C).
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    tones = np.asarray(tones, dtype=complex)
    if errors.ndim != 1 or errors.size < TAIL_MIN_CYCLES or charges.shape != errors.shape \
            or tones.shape != errors.shape:
        raise MeasureError(f"a charge balance needs one charge and one tone for each of at least "
                           f"{TAIL_MIN_CYCLES} errors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges)) and np.all(np.isfinite(tones))):
        raise MeasureError("a cycle's error, charge or tone is not finite")
    if np.ptp(errors) < BALANCE_SPREAD:
        raise MeasureError(f"the errors span {np.ptp(errors) * 1e12:.3f} ps, too little to locate the charge balance")
    slope, offset = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise MeasureError("the net charge does not rise with the phase error, so the loop has no balance")
    error = -offset / slope
    design = np.column_stack([np.ones_like(errors), errors - error])
    coefficients, *_ = np.linalg.lstsq(design, tones, rcond=None)
    residual = float(np.sqrt(np.mean((charges - np.polyval([slope, offset], errors)) ** 2)))
    return float(error), complex(coefficients[0]), float(slope), residual


def mean_power(t, supplies, t0, t1):
    """Mean power drawn from the supplies over [t0, t1].

    supplies is a list of (voltage, branch current) pairs, with the branch
    current as ngspice gives it: negative when the source delivers power.
    """
    if not supplies:
        raise MeasureError("no supply given")
    total = 0.0
    for volts, current in supplies:
        tt, current = _series(t, current)
        if not (tt[0] <= t0 < t1 <= tt[-1]):
            raise MeasureError("power window lies outside the run")
        grid = np.linspace(t0, t1, 4096)
        total += -volts * np.mean(np.interp(grid, tt, current))
    return total


def worst(values, largest=True):
    """The worst of several figures: the largest, or the smallest."""
    values = [float(x) for x in values]
    if not values or any(not math.isfinite(x) for x in values):
        raise MeasureError("no figures, or a figure that is not finite")
    return max(values) if largest else min(values)


def settled(errors, limit, cycles=10):
    """Whether the phase error has settled, and its drift (s a cycle) over the last cycles.

    The cycles before the last ones must drift less than twice the limit as
    well, so that the flat top of an overshoot does not pass for lock.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * cycles:
        return False, math.nan
    slope = drift(errors, cycles)
    before = drift(errors[:-cycles], cycles)
    return bool(abs(slope) < limit and abs(before) < 2 * limit), slope


def step_error_pct(model, transistor, step):
    """Largest difference of two phase-error responses, cycle by cycle, as a share of the step."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or model.size == 0:
        raise MeasureError(f"responses of {model.shape} and {transistor.shape} cycles do not pair")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise MeasureError("a response holds a value that is not finite")
    if not (math.isfinite(step) and step != 0):
        raise MeasureError(f"step {step} cannot scale the difference")
    return float(100 * np.max(np.abs(model - transistor)) / abs(step))


def segment_ends(start, stop, length):
    """End times of the segments that take a transient from start to stop."""
    if not (length > 0 and stop > start):
        raise MeasureError("segments need a positive length and a stop after the start")
    count = math.ceil((stop - start) / length - 1e-9)
    return [min(start + k * length, stop) for k in range(1, count + 1)]
