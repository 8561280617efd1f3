"""Random-jitter budget"""

import math
import re
import resource
from pathlib import Path

import numpy as np

from leyrelock import decks, measure, sim

BOLTZMANN = 1.380649e-23
F_REF = 250e6
F_LOW, F_HIGH = 1e4, 1e8
GRID = np.logspace(4, 8, 81)

# Charge kicks
KICK_NODES = {"out": "xvco.stage1_p", "source": "xvco.xcell1.source", "tail": "xvco.xcell1.tail"}
KICKS = 20
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
KICK_SPACING = 2
KICK_SKIP = 0.75
KICK_START = 4e-9
PHASE_STRIDE = 7
HARMONICS = 5
MAX_PHASE_GAP = 0.2
# 100 steps a cycle at 4 GHz. The corners of each kick are breakpoints of its PWL source,
# so its whole charge is delivered at any step. Against 1.25 ps this moves rj_ps by 0.5%
# and each source by about 1% at most at tt, ss and ff, in half the CPU. Fewer kicks
# move the ring's share by 2 to 3%.
TIME_STEP = 2.5e-12

# Current step on vbp
VBP_STEP = 2e-6
VBP_SETTLE = 1e-9
VBP_WINDOW = 2e-9

BIAS_POINTS = 16
CELLS = 4
NOISE_SWEEP = "dec 5 1e3 1e9 1"
WHITE_AT = 1e8

# PFD and divider edges
# These are stated, not simulated: nine switching nodes of 1 fF on the reference and
# feedback paths, each with kT/C of noise, at the measured slew of the PFD output.
EDGE_NODES = 9
EDGE_NODE_CAPACITANCE = 1e-15
EDGE_GAMMA = 1.0
# Two edges 1 ns apart, the second one read. Against 2 ns this moves the overlap by under 0.1 ps.
PFD_PERIOD = 1e-9

SOURCES = ["ring", "v2i", "band_dac", "pump", "filter_resistors", "pfd_divider"]
ESTIMATE = ("estimate from simulated sensitivities and device noise (schematic, .noise at bias points "
            "and charge kicks in transient), not from a noise transient")


class NoiseError(ValueError):
    pass


def log(message):
    print(f"noise: {message}", flush=True)


def _spectrum(freq, values, name="spectrum"):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or values.shape != freq.shape:
        raise NoiseError(f"{name}: frequency and density differ in shape, {freq.shape} against {values.shape}")
    if freq.size < 2:
        raise NoiseError(f"{name}: fewer than two frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise NoiseError(f"{name}: a value is not a finite number")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{name}: frequencies must be positive and rising")
    if np.any(values < 0):
        raise NoiseError(f"{name}: a density is negative")
    return freq, values


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be a positive number, not {value}")
    return value


def integrate(freq, density, low=F_LOW, high=F_HIGH):
    """Integral of a density from low to high, a power law between points."""
    freq, density = _spectrum(freq, density)
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or low >= high:
        raise NoiseError(f"the band {low:g} to {high:g} Hz is not inside the grid {freq[0]:g} to {freq[-1]:g} Hz")
    total = 0.0
    for f1, f2, s1, s2 in zip(freq[:-1], freq[1:], density[:-1], density[1:]):
        a, b = max(f1, low), min(f2, high)
        if a >= b or (s1 == 0 and s2 == 0):
            continue

        # Integrate the segment as a power law, or linearly where it touches zero
        if s1 == 0 or s2 == 0:
            slope = (s2 - s1) / (f2 - f1)
            total += (s1 + slope * (a - f1) + s1 + slope * (b - f1)) / 2 * (b - a)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        sa = s1 * (a / f1) ** exponent
        if abs(exponent + 1) < 1e-9:
            total += sa * a * math.log(b / a)
        else:
            total += sa * a / (exponent + 1) * ((b / a) ** (exponent + 1) - 1)
    return total


def jitter(freq, s_phi, f0, low=F_LOW, high=F_HIGH):
    """Rms jitter (s) of a single-sided phase-noise density (rad^2/Hz) at carrier f0."""
    f0 = _positive(f0, "carrier frequency")
    return math.sqrt(integrate(freq, s_phi, low, high)) / (2 * math.pi * f0)


def dbc(s_phi):
    """Single-sideband phase noise in dBc/Hz of a single-sided phase density."""
    s_phi = np.asarray(s_phi, dtype=float)
    return 10 * np.log10(np.maximum(s_phi, 1e-300) / 2)


def from_dbc(level):
    """Single-sided phase density of a single-sideband level in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level, dtype=float) / 10)


def oscillator_shaping(open_loop):
    """Power transfer of a source at the oscillator to the output phase."""
    gain = np.asarray(open_loop, dtype=complex)
    if not np.all(np.isfinite(gain)):
        raise NoiseError("the loop gain is not finite")
    return np.abs(1 / (1 + gain)) ** 2


def in_band_shaping(open_loop, n):
    """Power transfer of a phase at the PFD input to the output phase."""
    gain = np.asarray(open_loop, dtype=complex)
    n = _positive(n, "divide ratio")
    if not np.all(np.isfinite(gain)):
        raise NoiseError("the loop gain is not finite")
    return np.abs(n * gain / (1 + gain)) ** 2


def frequency_noise(relative_current_noise, f0, sensitivity=1.0):
    """Frequency noise (Hz^2/Hz) of a relative current noise (1/Hz).

    sensitivity is d ln f / d ln I of the current that carries the noise.
    """
    relative = np.asarray(relative_current_noise, dtype=float)
    if not np.all(np.isfinite(relative)) or np.any(relative < 0):
        raise NoiseError("relative current noise must be finite and not negative")
    f0 = _positive(f0, "carrier frequency")
    sensitivity = float(sensitivity)
    if not math.isfinite(sensitivity):
        raise NoiseError("sensitivity is not a finite number")
    return (sensitivity * f0) ** 2 * relative


def phase_from_frequency(freq, s_f):
    """Single-sided phase density (rad^2/Hz) of a frequency noise (Hz^2/Hz)."""
    freq, s_f = _spectrum(freq, np.broadcast_to(np.asarray(s_f, dtype=float), np.shape(freq)), "frequency noise")
    return s_f / freq ** 2


def pump_phase_noise(s_current, icp):
    """Phase density at the PFD of a differential pump noise current (A^2/Hz).

    Each side carries icp for the phase error's share of a cycle, so the
    differential current is 2 icp per cycle of error.
    """
    icp = _positive(icp, "pump current")
    s_current = np.asarray(s_current, dtype=float)
    if not np.all(np.isfinite(s_current)) or np.any(s_current < 0):
        raise NoiseError("pump noise must be finite and not negative")
    return (2 * math.pi / (2 * icp)) ** 2 * s_current


def filter_resistor_noise(freq, loop, temp_c):
    """Output phase density from the thermal noise of both filter resistors.

    Each resistor's noise reaches its side of the control through the divider
    that its C1 forms with C2, then the oscillator integrates it.
    """
    freq = np.asarray(freq, dtype=float)
    for name in ("r", "c1", "c2", "kvco"):
        _positive(getattr(loop, name), f"loop {name}")
    kelvin = _positive(temp_c + 273.15, "temperature")
    s = 2j * np.pi * freq
    divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2)
    s_vd = 2 * 4 * BOLTZMANN * kelvin * loop.r * np.abs(divider) ** 2
    s_phi = (loop.kvco / freq) ** 2 * s_vd
    return s_phi * oscillator_shaping(loop.open_loop(freq))


def edge_phase_noise(sigma_edge, f_ref=F_REF):
    """Single-sided phase density at the PFD of white timing jitter on each reference edge."""
    sigma_edge = float(sigma_edge)
    if not math.isfinite(sigma_edge) or sigma_edge < 0:
        raise NoiseError("edge jitter must be finite and not negative")
    f_ref = _positive(f_ref, "reference frequency")
    return 2 * (2 * math.pi * f_ref * sigma_edge) ** 2 / f_ref


def kick_responses(times, rising, kicks, period, skip=KICK_SKIP):
    """Step in edge time that each kick leaves, by a least-squares fit.

    times are the crossings of the differential output in order, rising marks
    the rising ones, and edges less than skip periods after a kick are left
    out while the amplitude recovers.
    """
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    kicks = np.asarray(kicks, dtype=float)
    period = _positive(period, "period")
    if times.ndim != 1 or rising.shape != times.shape or times.size < 4:
        raise NoiseError("edge times and edge directions differ, or too few edges")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise NoiseError("edge times must be finite and rising")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be given in order")
    if np.any(rising[1:] == rising[:-1]):
        raise NoiseError("rising and falling edges do not alternate")

    # Keep edges from a cycle before the first kick, except just after each kick
    keep = times > kicks[0] - 2 * period
    for t in kicks:
        keep &= ~((times > t) & (times < t + skip * period))
    index = np.arange(times.size)
    columns = [np.ones(times.size), index / 2.0, (~rising).astype(float)]
    columns += [(times > t).astype(float) for t in kicks]
    matrix = np.column_stack(columns)[keep]
    for k in range(kicks.size):
        after = matrix[:, 3 + k] - (matrix[:, 4 + k] if k + 1 < kicks.size else 0)
        if np.count_nonzero(after) < 2:
            raise NoiseError(f"kick {k} is followed by fewer than two edges")
    solution, *_ = np.linalg.lstsq(matrix, times[keep], rcond=None)
    return solution[3:]


def fourier_fit(phase, values, harmonics=HARMONICS):
    """Coefficients of a periodic fit of values at phases in cycles."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.shape != values.shape or phase.size < 2 * harmonics + 1:
        raise NoiseError(f"{phase.size} samples cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise NoiseError("a sample is not a finite number")
    ordered = np.sort(np.mod(phase, 1.0))
    gap = max(np.max(np.diff(ordered)), ordered[0] + 1 - ordered[-1])
    if gap > MAX_PHASE_GAP:
        raise NoiseError(f"the samples leave {gap:.2f} of the cycle uncovered")
    matrix = _fourier_matrix(phase, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_value(coefficients, phase):
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_matrix(np.asarray(phase, dtype=float), harmonics) @ coefficients


def _fourier_matrix(phase, harmonics):
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phase), np.sin(2 * np.pi * k * phase)]
    return np.column_stack(columns)


def cyclostationary_frequency_noise(isf, white, flicker):
    """Fractional frequency noise (1/Hz) of one noise current over a cycle.

    isf holds the timing sensitivity (s/C) at each of the bias points spread
    evenly over a cycle, white the white density (A^2/Hz) there, and flicker
    the flicker density there at each offset frequency (points by frequencies).
    The white part reaches the phase through the whole sensitivity, the flicker
    part through its mean weighted by the flicker amplitude.
    """
    isf = np.asarray(isf, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != isf.shape or flicker.ndim != 2 or flicker.shape[0] != isf.size:
        raise NoiseError("sensitivity, white and flicker densities differ in their bias points")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(flicker)):
        raise NoiseError("a noise density is negative or not finite")
    white_part = np.mean(isf ** 2 * white)
    flicker_part = np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2
    return white_part + flicker_part


# Simulation pieces

def subckt_devices(corner, name):
    """OSDI instances of a subcircuit as (instance, nodes, model, parameters)."""
    files = corner.cells + [str(sim.SPICE / f"{p}.sp") for p in sim.PARENTS]
    for path in files:
        if not Path(path).exists():
            continue
        lines = []
        for raw in Path(path).read_text(errors="replace").splitlines():
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        inside = False
        devices = []
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                inside = True
            elif inside and words[0].lower() == ".ends":
                return devices
            elif inside and words[0][0].lower() == "n" and len(words) >= 6:
                devices.append((words[0], words[1:5], words[5], " ".join(words[6:])))
    raise NoiseError(f"no subcircuit {name} among the corner's netlists")


def subckt_resistor(corner, subckt, name):
    """Value (Ohm) of a resistor written as {value*rscale} in a subcircuit."""
    files = corner.cells + [str(sim.SPICE / f"{p}.sp") for p in sim.PARENTS]
    pattern = re.compile(rf"^\s*{re.escape(name)}\s+\S+\s+\S+\s+\{{([0-9.eE+-]+)(meg|k|)\*rscale\}}", re.I)
    inside = False
    for path in files:
        if not Path(path).exists():
            continue
        for line in Path(path).read_text(errors="replace").splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1].lower() == subckt
            elif words and words[0].lower() == ".ends":
                inside = False
            elif inside:
                match = pattern.match(line)
                if match:
                    scale = {"meg": 1e6, "k": 1e3, "": 1.0}[match.group(2).lower()]
                    return _positive(float(match.group(1)) * scale * corner.rscale, f"{subckt} {name}")
    raise NoiseError(f"no resistor {name} written as a value times rscale in {subckt}")


def _pwl(points):
    text = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    return "pwl(" + text + ")"


def kick_schedule(period):
    """Kick centre times for each node, the nodes taking turns.

    The phase steps through the cycle in a stride coprime with the kick count,
    so that a ring slightly off its target period still spreads its kicks.
    """
    schedule = {node: [] for node in KICK_NODES}
    start = 0
    previous = 0.0
    for k in range(KICKS):
        phase = ((k * PHASE_STRIDE) % KICKS + 0.5) / KICKS

        # Add a cycle where the phase wraps, so that every kick is followed by whole cycles
        if phase < previous:
            start += 1
        previous = phase
        for j, node in enumerate(KICK_NODES):
            schedule[node].append(KICK_START + (start + j * KICK_SPACING + phase) * period)
        start += len(KICK_NODES) * KICK_SPACING
    return {node: np.array(times) for node, times in schedule.items()}


def free_period(corner, band, vd, n, workdir):
    """Period of the free-running ring just before the kicks would start."""
    target = n * F_REF
    data = workdir / "noise_free.dat"
    control = (f"set wr_singlescale\nsave v(ckp) v(ckn)\n"
               f"tran {TIME_STEP / 2:.3g} {KICK_START:.6e} 0 {TIME_STEP:.3g}\nwrdata {data} v(ckp) v(ckn)")
    sim.run(corner, "noise_free", decks.oscillator(band, vd, n), control, stop=KICK_START)
    columns = np.loadtxt(data)
    if columns.ndim != 2 or columns.shape[1] != 3:
        raise sim.SimError(f"{data}: expected 3 columns")
    t, ckp, ckn = columns.T
    up = measure.edges(t, ckp - ckn, 0.0)
    free = up[(up > KICK_START - 1.5e-9) & (up < KICK_START - 1e-12)]
    if free.size < 3:
        raise NoiseError("the ring gave too few edges before the kicks")
    f0 = measure.frequency(free)
    log(f"ring runs at {f0 / 1e9:.4f} GHz before the kicks")
    if abs(f0 / target - 1) > 0.01:
        raise NoiseError(f"the ring runs at {f0 / 1e9:.4f} GHz, not at the {target / 1e9:.2f} GHz target")
    return 1 / f0


def cycle_average(t, wave, edges, t0, t1):
    """Frequency of the edges between t0 and t1, and the mean of wave over their whole cycles.

    The ring's ripple on vbp is millivolts against a step of a fraction of one, so the mean
    is taken from the first to the last edge: a window cut mid-cycle would add a share of
    ripple that moves with the ring's phase.
    """
    try:
        t, wave = measure._series(t, wave)
    except measure.MeasureError as error:
        raise NoiseError(f"garbled waveform for a cycle average: {error}") from error

    # Refuse repeated time points too, which the interpolation below cannot place
    if not np.all(np.diff(t) > 0):
        raise NoiseError("garbled waveform for a cycle average: a time point repeats")
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges > t0) & (edges < t1)]
    if edges.size < 3:
        raise NoiseError(f"too few edges between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    grid = np.concatenate([[edges[0]], t[(t > edges[0]) & (t < edges[-1])], [edges[-1]]])
    return measure.frequency(edges), np.trapezoid(np.interp(grid, t, wave), grid) / (edges[-1] - edges[0])


def measure_isf(corner, band, vd, n, workdir):
    """Impulse sensitivity at the kicked nodes, cell bias waveforms and df/dvbp."""
    period = free_period(corner, band, vd, n, workdir)
    schedule = kick_schedule(period)
    last = max(times[-1] for times in schedule.values())
    t_step = last + KICK_SPACING * period + VBP_SETTLE + VBP_WINDOW
    stop = t_step + VBP_SETTLE + VBP_WINDOW

    # Inject triangular charge kicks, then step the current out of vbp
    lines = []
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for node, times in schedule.items():
        points = [(0, 0)]
        for t in times:
            points += [(t - KICK_WIDTH / 2, 0), (t, peak), (t + KICK_WIDTH / 2, 0)]
        lines.append(f"i_kick_{node} 0 {KICK_NODES[node]} {_pwl(points)}")
    lines.append(f"i_vbp_step xvco.vbp 0 {_pwl([(0, 0), (t_step, 0), (t_step + 20e-12, VBP_STEP)])}")

    nodes = ["ckp", "ckn", "xvco.stage1_p", "xvco.stage1_n", "xvco.xcell1.source", "xvco.xcell1.tail",
             "xvco.vbp", "xvco.enable_b"]
    vectors = " ".join(f"v({node})" for node in nodes)
    data = workdir / "noise_isf.dat"
    control = (f"set wr_singlescale\nsave {vectors}\n"
               f"tran {TIME_STEP / 2:.3g} {stop:.6e} 0 {TIME_STEP:.3g}\n"
               f"wrdata {data} {vectors}")
    log(f"ring transient with {KICKS} kicks at each of {len(KICK_NODES)} nodes, {stop * 1e9:.1f} ns")
    sim.run(corner, "noise_isf", decks.oscillator(band, vd, n, "\n".join(lines)), control, stop=stop)
    columns = np.loadtxt(data)
    if columns.ndim != 2 or columns.shape[1] != len(nodes) + 1:
        raise sim.SimError(f"{data}: expected {len(nodes) + 1} columns")
    t = columns[:, 0]
    wave = {node: columns[:, k + 1] for k, node in enumerate(nodes)}

    # Find the crossings of the differential output
    diff = wave["ckp"] - wave["ckn"]
    up = measure.edges(t, diff, 0.0, rising=True)
    down = measure.edges(t, diff, 0.0, rising=False)
    times = np.concatenate([up, down])
    rising = np.concatenate([np.ones(up.size, bool), np.zeros(down.size, bool)])
    order = np.argsort(times)
    times, rising = times[order], rising[order]
    settled = times > KICK_START - 1.5e-9
    times, rising = times[settled], rising[settled]
    if not rising[0]:
        times, rising = times[1:], rising[1:]
    kick_window = times < last + KICK_SPACING * period
    free = up[(up > KICK_START - 1.5e-9) & (up < KICK_START - period / 2)]
    if free.size < 3:
        raise NoiseError("the ring gave too few edges before the kicks")
    period = measure.frequency(free) ** -1
    f0 = 1 / period

    # Turn each step in edge time into a sensitivity at the kick's phase
    all_kicks = np.sort(np.concatenate(list(schedule.values())))
    steps = kick_responses(times[kick_window], rising[kick_window], all_kicks, period)
    isf = {}
    for node, kicks in schedule.items():
        position = np.searchsorted(all_kicks, kicks)
        phase = np.array([(k - up[up < k][-1]) / period for k in kicks])
        isf[node] = fourier_fit(phase, steps[position] / KICK_CHARGE)
        peak_isf = np.max(np.abs(steps[position] / KICK_CHARGE))
        log(f"isf at {node}: peak {peak_isf * 1e-3:.3g} ps/fC, mean {isf[node][0] * 1e-3:.3g} ps/fC")

    # Sample the cell's terminal voltages over one free cycle
    start = free[-2]
    sample_times = start + (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS * period
    bias = {node: np.interp(sample_times, t, wave[node]) for node in nodes}
    bias_phase = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    common_mode = float(np.mean(np.interp(start + np.linspace(0, period, 64, endpoint=False), t,
                                          (wave["ckp"] + wave["ckn"]) / 2)))

    # Read the frequency and vbp before and after the current step
    f_before, vbp_before = cycle_average(t, wave["xvco.vbp"], up, t_step - VBP_WINDOW, t_step)
    f_after, vbp_after = cycle_average(t, wave["xvco.vbp"], up, t_step + VBP_SETTLE, stop)
    if vbp_after == vbp_before:
        raise NoiseError("the current step did not move vbp")
    k_vbp = (f_after - f_before) / (vbp_after - vbp_before)
    log(f"vbp step: {(f_after - f_before) / 1e6:+.2f} MHz for {(vbp_after - vbp_before) * 1e3:+.3f} mV, "
        f"{k_vbp / 1e9:.3f} GHz/V")
    return dict(f0=f0, isf=isf, bias=bias, bias_phase=bias_phase, k_vbp=k_vbp,
                common_mode=common_mode, vbp=float(np.mean(bias["xvco.vbp"])))


def read_raw(path):
    """Vectors of an ASCII rawfile, by name."""
    text = Path(path).read_text(errors="replace").splitlines()
    names, values = [], []
    count = points = None
    mode = None
    for line in text:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            mode = "variables"
        elif line.startswith("Values:"):
            mode = "values"
        elif mode == "variables" and line.strip():
            names.append(line.split()[1])
        elif mode == "values" and line.strip():
            for word in line.split():
                if re.match(r"^\d+$", word) and len(values) % count == 0:
                    continue
                values.append(float(word.split(",")[0]))
    if not names or count is None or points is None or len(names) != count or len(values) != count * points:
        raise NoiseError(f"{path}: not a complete ASCII rawfile")
    table = np.array(values).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def _short(node):
    return node.replace("xcp.", "").replace(".", "_")


def network_noise(corner, band, vd, n, common_mode, workdir):
    """Noise on vbp by device at the operating point, and the pump's bias voltages.

    The four delay cells load vbp with their inputs held at the ring's common
    mode, and the pump idles into held outputs so that its servos settle.
    """
    codes = {**decks.bits("icp", n), **decks.bits("band", band),
             "bias_en": 1, "osc_en": 1, "band_fast": 0, "pump_en": 1, "preset": 0,
             "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    cells = "\n".join(f"xcell{k} cm cm out{k}_p out{k}_n vbp enable_b vdd_osc 0 delay_cell" for k in range(CELLS))
    body = f"""
vdd vdd 0 {{vdd}}
vdd_osc vdd_osc 0 {{vdd}}
{decks.code_sources(codes)}
xbias icp0 icp1 icp2 icp3 icp4 bias_en ib_cp ib_osc ib_amp vref vdd 0 bias
xcp up upb dn dnb pump_en preset vcp vcn vref ib_cp ib_amp vdd 0 cp
vcp vcp 0 {{vdd/2+{vd / 2}}}
vcn vcn 0 {{vdd/2-{vd / 2}}}
vcm cm 0 {common_mode}
xdac band0 band1 band2 band3 band4 band_fast osc_en ib_osc vbn_filtered vbp enable_b vdd_osc 0 band_dac
xv2i vcp vcn band3 band4 vbn_filtered vbp vdd_osc 0 v2i
{cells}
v_probe probe 0 dc 0 ac 1
r_probe probe 0 1k
"""
    pump_nodes = ["ib_cp", "xcp.top_p", "xcp.bottom_p", "xcp.sink_gate_p", "xcp.source_p", "xcp.top_n",
                  "xcp.bottom_n", "xcp.sink_gate_n", "xcp.source_n", "vbp"]
    lets = "\n".join(f"let op_{_short(node)} = v({node})\nprint op_{_short(node)}" for node in pump_nodes)
    raw = workdir / "noise_vbp.raw"
    control = (f"op\n{lets}\nnoise v(vbp) v_probe {NOISE_SWEEP}\n"
               f"setplot noise1\nset filetype=ascii\nwrite {raw}")
    log("operating point and .noise of the bias network at vbp")
    figures = sim.run(corner, "noise_vbp", body, control)
    vectors = read_raw(raw)
    freq = vectors.get("frequency")
    if freq is None:
        raise NoiseError(f"{raw}: no frequency vector")
    groups = {"v2i": np.zeros(freq.size), "band_dac": np.zeros(freq.size)}
    devices = {}
    for name, density in vectors.items():
        match = re.match(r"^onoise_(.+)$", name)
        if not match or name == "onoise_spectrum":
            continue
        instance = match.group(1).lower()
        if re.search(r"_(1overf|id|corl|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$", instance):
            continue
        if "xv2i" in instance:
            groups["v2i"] += density ** 2
        elif "xdac" in instance or "xbias" in instance:
            groups["band_dac"] += density ** 2
        else:
            continue
        devices[instance] = np.real(density) ** 2
    op = {node: figures.get(f"op_{_short(node)}") for node in pump_nodes}
    missing = [node for node, value in op.items() if value is None]
    if missing:
        raise NoiseError(f"the operating point did not print {missing}")
    for name, density in groups.items():
        if not np.all(density > 0):
            raise NoiseError(f"no device noise from the {name} reached vbp; are the noise models on?")
    return np.real(freq), groups, devices, op


def device_noise(corner, probes, workdir, name):
    """White and flicker drain-current densities of devices held at bias points.

    probes maps a key to (model, parameters, drain, gate, source, bulk volts).
    Each drain is held through a sense source whose current is copied onto a
    common node of 1 Ohm, so each probe's own noise vector is its current.
    """
    lines = ["r_sum sum 0 1", "v_probe probe 0 dc 0 ac 1", "r_probe probe 0 1k"]
    names = {}
    for k, (key, (model, params, vd, vg, vs, vb)) in enumerate(probes.items()):
        names[key] = f"np{k}"
        lines += [f"vd{k} hold{k} 0 {vd:.6f}", f"vsense{k} hold{k} d{k} 0", f"vg{k} g{k} 0 {vg:.6f}",
                  f"vs{k} s{k} 0 {vs:.6f}", f"vb{k} b{k} 0 {vb:.6f}", f"f{k} 0 sum vsense{k} 1",
                  f"np{k} d{k} g{k} s{k} b{k} {model} {params}"]
    raw = workdir / f"{name}.raw"
    control = f"noise v(sum) v_probe {NOISE_SWEEP}\nsetplot noise1\nset filetype=ascii\nwrite {raw}"
    log(f".noise of {len(probes)} devices at their bias points")
    sim.run(corner, name, "\n".join(lines), control)
    vectors = read_raw(raw)
    freq = np.real(vectors["frequency"])
    white, flicker = {}, {}
    at = int(np.argmin(np.abs(np.log(freq / WHITE_AT))))
    for key, instance in names.items():
        total = vectors.get(f"onoise_{instance}")
        one_over_f = vectors.get(f"onoise_{instance}_1overf")
        if total is None or one_over_f is None:
            raise NoiseError(f"no noise vector for probe {key}")
        total, one_over_f = np.real(total) ** 2, np.real(one_over_f) ** 2
        white[key] = float(total[at] - one_over_f[at])
        flicker[key] = one_over_f
        if not (total[at] > 0):
            raise NoiseError(f"probe {key} has no noise; are the noise models on?")
    return freq, white, flicker


def pfd_overlap(corner, vd, n, workdir):
    """Time for which up and dn are both high after coincident edges, and the edge slew.

    The PFD drives the real pump with its bias, and both inputs come through
    bench inverters. pfd_rst is held for the operating point, which the
    flops' precharged nodes otherwise defeat when cold.
    """
    period = PFD_PERIOD
    stop = 2 * period + 0.5e-9
    vdd = corner.vdd
    codes = {**decks.bits("icp", n), "bias_en": 1, "pump_en": 1, "preset": 0}
    body = f"""
vdd vdd 0 {{vdd}}
{decks.code_sources(codes)}
xbias icp0 icp1 icp2 icp3 icp4 bias_en ib_cp ib_osc ib_amp vref vdd 0 bias
nn_osc ib_osc ib_osc 0 0 nmos_lvt l=40n nfin=40
xpfd ref fb pfd_rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb pump_en preset vcp vcn vref ib_cp ib_amp vdd 0 cp
vcp vcp 0 {{vdd/2+{vd / 2}}}
vcn vcn 0 {{vdd/2-{vd / 2}}}
v_pfd_rst pfd_rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)
r_pfd_rst pfd_rst_src pfd_rst 1k
v_in in_src 0 pulse({vdd} 0 0.5n 20p 20p {period / 2 * 1e9 - 0.02}n {period * 1e9}n)
r_in in_src in 100
nref_n ref in 0 0 nmos_lvt l=20n nfin=4
nref_p ref in vdd vdd pmos_lvt l=20n nfin=4
nfb_n fb in 0 0 nmos_lvt l=20n nfin=4
nfb_p fb in vdd vdd pmos_lvt l=20n nfin=4
{decks.wires(("ref", "fb", "up", "upb", "dn", "dnb"))}
"""
    data = workdir / "noise_pfd.dat"
    log("PFD transient for the reset overlap")

    # Retry with gear where the flops' precharged nodes defeat the operating point when cold
    for method in ("trap", "gear"):
        control = (f"option method={method} itl1=500 rshunt=1e9\n"
                   f"set wr_singlescale\nsave v(ref) v(up) v(dn)\ntran 0.5p {stop:.4e} 0 1p\n"
                   f"wrdata {data} v(ref) v(up) v(dn)")
        try:
            sim.run(corner, "noise_pfd", body, control, stop=stop)
            break
        except sim.SimError:
            text = (corner.workdir / "noise_pfd.log").read_text(errors="replace")
            if method == "gear" or "too small" not in text:
                raise
            log("PFD transient: step too small with trap, retrying with gear")
    columns = np.loadtxt(data)
    if columns.ndim != 2 or columns.shape[1] != 4:
        raise sim.SimError(f"{data}: expected 4 columns")
    t, ref, up, dn = columns.T
    level = vdd / 2
    ref_rise = measure.edges(t, ref, level)
    up_rise, up_fall = measure.edges(t, up, level), measure.edges(t, up, level, rising=False)
    dn_rise, dn_fall = measure.edges(t, dn, level), measure.edges(t, dn, level, rising=False)
    if min(ref_rise.size, up_rise.size, up_fall.size, dn_rise.size, dn_fall.size) < 2:
        raise NoiseError("the PFD gave too few up or dn pulses")
    last = ref_rise[-1]
    start = max(up_rise[up_rise > last - 1e-12][0], dn_rise[dn_rise > last - 1e-12][0])
    end = min(up_fall[up_fall > start][0], dn_fall[dn_fall > start][0])
    overlap = end - start
    around = (t > up_rise[-1] - 30e-12) & (t < up_rise[-1] + 30e-12)
    slew = float(np.max(np.gradient(up[around], t[around])))
    if not (0 < overlap < period / 2) or not slew > 0:
        raise NoiseError(f"implausible PFD overlap {overlap * 1e12:.1f} ps or slew {slew}")
    log(f"PFD overlap {overlap * 1e12:.1f} ps, up slew {slew * 1e-9:.1f} V/ns")
    return overlap, slew


def _flicker_on(freq, grid, density):
    """Flicker density resampled on the offset grid, log-log between points."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-60)
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(density)))


def ring_noise(corner, isf, bias, bias_phase, workdir, grid=GRID):
    """Fractional frequency noise of the ring's devices and the free-running flicker corner."""
    devices = subckt_devices(corner, "delay_cell")
    nets = {"inp": "ckp", "inn": "ckn", "outp": "xvco.stage1_p", "outn": "xvco.stage1_n",
            "vbp": "xvco.vbp", "enable_b": "xvco.enable_b", "source": "xvco.xcell1.source",
            "tail": "xvco.xcell1.tail"}

    def volts(node, j):
        if node == "vdd_osc":
            return corner.vdd
        if node in ("vss", "0"):
            return 0.0
        if node not in nets:
            raise NoiseError(f"delay cell node {node} is not among the sampled nodes")
        return float(bias[nets[node]][j])

    def sensitivity(node, phase):
        if node in ("vdd_osc", "vss", "0"):
            return np.zeros_like(phase)
        if node == "outp":
            return fourier_value(isf["out"], phase)
        if node == "outn":
            return fourier_value(isf["out"], phase - 0.5)
        if node in isf:
            return fourier_value(isf[node], phase)
        raise NoiseError(f"no sensitivity for delay cell node {node}")

    probes = {}
    for name, (drain, gate, source, bulk), model, params in devices:
        for j in range(len(bias_phase)):
            probes[(name, j)] = (model, params, volts(drain, j), volts(gate, j), volts(source, j), volts(bulk, j))
    freq, white, flicker = device_noise(corner, probes, workdir, "noise_ring_devices")

    total_white = 0.0
    total_flicker = np.zeros(grid.size)
    parts = {}
    for name, (drain, gate, source, bulk), model, params in devices:
        h = sensitivity(drain, bias_phase) - sensitivity(source, bias_phase)
        w = np.array([white[(name, j)] for j in range(len(bias_phase))])
        fl = np.array([_flicker_on(freq, grid, flicker[(name, j)]) for j in range(len(bias_phase))])
        s_y = CELLS * cyclostationary_frequency_noise(h, w, fl)
        parts[name] = s_y
        white_part = CELLS * np.mean(h ** 2 * w)
        total_white += white_part
        total_flicker += s_y - white_part

    # Extend the flicker as 1/f below the grid to find its corner
    above = np.nonzero(total_flicker < total_white)[0]
    if not above.size:
        corner_hz = float(grid[-1])
    elif above[0] > 0:
        corner_hz = float(grid[above[0]])
    else:
        corner_hz = float(grid[0] * total_flicker[0] / total_white)
    return total_white + total_flicker, parts, corner_hz


def pump_noise(corner, op, overlap, workdir, grid=GRID):
    """Differential noise current that the pump puts on the filter in lock (A^2/Hz).

    Source and sink of each side reach their output only while up and dn
    overlap, so white noise is scaled by the duty and flicker by its square.
    The bias mirror and the CMFB amplifier move both sides together and are
    left out, and the servos hold the sink gates on their capacitors during
    the overlap. Each source instance is probed with its degeneration node
    held, which leaves out the resistor's feedback, so the sources' share is
    overstated by about 2 and their resistor's own noise is not added.
    """
    devices = {name: (nodes, model, params) for name, nodes, model, params in subckt_devices(corner, "cp")}
    held = {"vdd": corner.vdd, "vss": 0.0, "ib_cp": op["ib_cp"]}
    probes = {}
    for side in ("p", "n"):
        for role in ("source", "sink"):
            # Take every instance of a copy drawn as several
            base = f"nm_{role}_{side}"
            names = sorted(name for name in devices if name == base or name.startswith(base + "_"))
            if not names:
                raise NoiseError(f"the pump has no {base}")
            for name in names:
                nodes, model, params = devices[name]
                values = []
                for node in nodes:
                    if node in held:
                        values.append(held[node])
                    elif f"xcp.{node}" in op:
                        values.append(op[f"xcp.{node}"])
                    else:
                        raise NoiseError(f"no operating point for pump node {node}")
                probes[name] = (model, params, *values)
    freq, white, flicker = device_noise(corner, probes, workdir, "noise_pump_devices")
    duty = overlap * F_REF
    total = np.zeros(grid.size)
    for name in probes:
        total += duty * white[name] + duty ** 2 * _flicker_on(freq, grid, flicker[name])

    # Add the common-mode resistors, which load each output all the time
    kelvin = corner.temp + 273.15
    for name in ("r_cm_p", "r_cm_n"):
        total += 4 * BOLTZMANN * kelvin / subckt_resistor(corner, "cp", name)
    return total, duty


def run(corner, band, vd, loop, workdir):
    """Output phase noise by source at the band and control that give the target."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for name in ("icp", "kvco", "r", "c1", "c2", "n"):
        _positive(getattr(loop, name), f"loop {name}")
    if int(band) != band or not 0 <= band <= 31:
        raise NoiseError(f"band {band} is not a whole number from 0 to 31")
    if not (math.isfinite(vd) and abs(vd) < 0.5):
        raise NoiseError(f"differential control {vd} V is not a number within 0.5 V")
    if int(loop.n) != loop.n or not 10 <= loop.n <= 16:
        raise NoiseError(f"divide ratio {loop.n} is not a whole number from 10 to 16")
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    target = loop.n * F_REF
    log(f"corner {corner.name}, band {band}, vd {vd:+.3f} V, target {target / 1e9:.2f} GHz, "
        f"fc {loop.crossover() / 1e6:.2f} MHz")

    # Measure the ring's sensitivities and its devices' noise over a cycle
    ring = measure_isf(corner, band, vd, loop.n, workdir)
    f0 = ring["f0"]
    s_y_ring, ring_parts, flicker_corner = ring_noise(corner, ring["isf"], ring["bias"], ring["bias_phase"], workdir)

    # Take the bias network's noise on vbp and the pump's operating point
    freq, vbp_groups, vbp_devices, op = network_noise(corner, band, vd, loop.n, ring["common_mode"], workdir)
    at = int(np.argmin(np.abs(np.log(freq / 1e7))))
    total_vbp = sum(density[at] for density in vbp_devices.values())
    largest = sorted(vbp_devices, key=lambda name: -vbp_devices[name][at])[:4]
    log("largest shares of the vbp noise at 10 MHz: "
        + ", ".join(f"{name} {vbp_devices[name][at] / total_vbp:.0%}" for name in largest))
    total_ring = sum(part[GRID.size // 2] for part in ring_parts.values())
    largest = sorted(ring_parts, key=lambda name: -ring_parts[name][GRID.size // 2])[:4]
    log(f"largest shares of the ring's own noise at {GRID[GRID.size // 2] / 1e6:.1f} MHz: "
        + ", ".join(f"{name} {ring_parts[name][GRID.size // 2] / total_ring:.0%}" for name in largest))
    overlap, slew = pfd_overlap(corner, vd, loop.n, workdir)

    # Shape every source by the loop
    gain = loop.open_loop(GRID)
    outside = oscillator_shaping(gain)
    inside = in_band_shaping(gain, loop.n)
    fractional = {"ring": s_y_ring}
    for name, density in vbp_groups.items():
        fractional[name] = (ring["k_vbp"] / f0) ** 2 * _flicker_on(freq, GRID, density)
    free = {name: phase_from_frequency(GRID, frequency_noise(s_y, f0)) for name, s_y in fractional.items()}
    output = {name: s * outside for name, s in free.items()}
    band_at_10mhz = float(np.exp(np.interp(7.0, np.log10(GRID), np.log(fractional["band_dac"]))))
    log(f"band DAC path: {band_at_10mhz:.3g} /Hz of fractional frequency noise at 10 MHz")
    s_pump, duty = pump_noise(corner, op, overlap, workdir)
    output["pump"] = pump_phase_noise(s_pump, loop.icp) * inside
    output["filter_resistors"] = filter_resistor_noise(GRID, loop, corner.temp)
    kelvin = corner.temp + 273.15
    sigma_edge = math.sqrt(EDGE_NODES * EDGE_GAMMA * BOLTZMANN * kelvin / EDGE_NODE_CAPACITANCE) / slew
    output["pfd_divider"] = np.full(GRID.size, edge_phase_noise(sigma_edge)) * inside

    # Integrate each source and the sum
    figures = {name: jitter(GRID, output[name], target) * 1e12 for name in SOURCES}
    total = sum(output[name] for name in SOURCES)
    rj = jitter(GRID, total, target) * 1e12
    for name, value in figures.items():
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} gives {value} ps; a zero or missing source is not a result")

    # Write the curves for the plots
    curves = {name: dbc(output[name]) for name in SOURCES}
    curves["total"] = dbc(total)
    curves["free_running_ring"] = dbc(free["ring"])
    path = workdir / "noise_phase.csv"
    header = "frequency_hz," + ",".join(f"{name}_dbc_hz" for name in curves)
    np.savetxt(path, np.column_stack([GRID] + [curves[name] for name in curves]), delimiter=",",
               header=f"generated by leyrelock/noise.py in the model bench at the {corner.name} corner, "
                      f"{corner.vdd} V, {corner.temp:g} C, as an {ESTIMATE}\n{header}", comments="# ", fmt="%.6g")

    at_1mhz = float(np.interp(6.0, np.log10(GRID), curves["free_running_ring"]))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start
    log(f"random jitter is an {ESTIMATE}")
    for name in SOURCES:
        log(f"{name}: {figures[name]:.3f} ps rms")
    log(f"total {rj:.3f} ps rms from {F_LOW / 1e3:.0f} kHz to {F_HIGH / 1e6:.0f} MHz at {target / 1e9:.2f} GHz, "
        f"curves in {path}, {cpu:.0f} s of CPU")
    return {
        "rj_ps": rj,
        **{f"rj_{name}_ps": figures[name] for name in SOURCES},
        "noise_f0_ghz": f0 / 1e9,
        "ring_pn_1mhz_dbc_hz": at_1mhz,
        "ring_flicker_corner_khz": flicker_corner / 1e3,
        "vbp_gain_ghz_v": ring["k_vbp"] / 1e9,
        "band_dac_noise_10mhz_per_hz": band_at_10mhz,
        "pump_duty": duty,
        "pfd_overlap_ps": overlap * 1e12,
        "edge_jitter_fs": sigma_edge * 1e15,
        "noise_cpu_s": cpu,
        "method": ESTIMATE,
        "csv": str(path),
        "curves": {"frequency_hz": GRID.tolist(), **{name: values.tolist() for name, values in curves.items()}},
    }


def lines(result):
    """Printable lines of a result: figures as 'name = value', the rest as notes."""
    text = [f"noise: random jitter is an {result['method']}", f"noise: phase-noise curves in {result['csv']}"]
    for key, value in result.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            text.append(f"{key} = {value:.4g}")
    return "\n".join(text)
